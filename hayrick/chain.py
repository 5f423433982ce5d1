import math
import sys

from . import spice, trim


def gain_db(conversion_ms, transimpedance_kohm):
    """Conversion gain from the source EMF to the differential IF: i_d per volt times Z_T."""
    if conversion_ms <= 0 or transimpedance_kohm <= 0:
        raise spice.DataError(f"gain from {conversion_ms} mS and {transimpedance_kohm} kohm is not defined")
    return 20 * math.log10(conversion_ms * transimpedance_kohm)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hayrick.chain TRIM_TEMPLATE CHAIN_TEMPLATE")
    trim_template, chain_template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        code = trim.run_search(trim_template, folder).code
        setting = trim.code_commands(code)
        deck = spice.write_deck(trim_template, folder, trim.transimpedance_commands(), setting, name="transimpedance")
        found = dict(spice.figures(spice.run(deck, folder)))
        deck = spice.write_deck(chain_template, folder, prelude=setting)
        found.update(spice.figures(spice.run(deck, folder)))
        gain = gain_db(float(found["conversion_ms"]), float(found["zt_kohm"]))
    except KeyError as missing:
        raise SystemExit(f"chain: no figure {missing} in the runs") from None
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"chain: {error}") from None
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
