import math
import sys

from . import spice, trim


def gain_db(conversion_ms, transimpedance_kohm):
    """Conversion gain from the source EMF to the differential IF: i_d per volt times Z_T."""
    if conversion_ms <= 0 or transimpedance_kohm <= 0:
        raise spice.DataError(f"gain from {conversion_ms} mS and {transimpedance_kohm} kohm is not defined")
    return 20 * math.log10(conversion_ms * transimpedance_kohm)


def measure(chain_template, folder, code):
    """Z_T at 2 MHz from the trim search's tables in folder and the whole-chain transient, both at code.

    The search's wanted sweep holds v_I over i_d read at the ammeters between the ring and the TIA
    inputs, which is Z_T, so Z_T needs no run of its own.
    """
    found = {"zt_kohm": f"{trim.transimpedance_at(folder, code) / 1000:.6g}"}
    deck = spice.write_deck(chain_template, folder, prelude=trim.code_commands(code))
    found.update(spice.figures(spice.run(deck, folder)))
    try:
        gain = gain_db(float(found["conversion_ms"]), float(found["zt_kohm"]))
    except KeyError as missing:
        raise spice.DataError(f"no figure {missing} in the chain run") from None
    return found, gain


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hayrick.chain TRIM_TEMPLATE CHAIN_TEMPLATE")
    trim_template, chain_template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        crf_ff, result, _ = trim.trimmed(trim_template, folder)
        found, gain = measure(chain_template, folder, result.code)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"chain: {error}") from None
    print(f"code = {result.code}")
    print(f"crf_ff = {crf_ff:.4f}")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
