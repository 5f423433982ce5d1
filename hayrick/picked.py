import re
import sys
from pathlib import Path

from . import ring, spice, trim

PROBE_PATH = re.compile(r"\b(x\w+)\.(x\w+)\.(\w+)\b", re.IGNORECASE)
MEASURE = re.compile(r"(?im)^\s*\.meas(?:ure)?\s+\w+\s+(\w+)")


def flattened(text, netlist_text):
    """The deck's probes x.a.b renamed x.a_b where the netlist holds a flattened net a_b.

    Magic's extraction of the drawn baseband flattens its subcircuits, so an inner net of the
    schematic (xdut.xtia_i.cmfb) is xdut.xtia_i_cmfb there. A schematic netlist keeps the dotted path.
    """
    nets = set(re.findall(r"\b\w+\b", netlist_text.lower()))

    def rename(found):
        flat = f"{found.group(2)}_{found.group(3)}"
        return f"{found.group(1)}.{flat}" if flat.lower() in nets else found.group(0)

    return PROBE_PATH.sub(rename, text)


def measured(text, log):
    """The value of every .meas line of the deck, by name, from its run's log; each must be there."""
    names = MEASURE.findall(text)
    if not names:
        raise spice.DataError("the deck has no .meas line")
    printed = ring.measures(log)
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise spice.DataError(f"the run printed no {missing[0]}")
    return {name: printed[name.lower()] for name in names}


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hayrick.picked TRIM_TEMPLATE DECK")
    trim_template, template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        crf_ff, result, commands = trim.trimmed(trim_template, folder)
        netlist = spice.environment_path("SIGNOFF_NETLIST").read_text()
        drawn = Path(folder) / (Path(template).stem + "_drawn.sp")
        drawn.write_text(flattened(Path(template).read_text(), netlist))
        log = spice.run(spice.write_deck(drawn, folder, prelude=commands, name=Path(template).stem), folder)
        found = measured(Path(template).read_text(), log)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"picked: {error}") from None
    print(f"code = {result.code}")
    print(f"crf_ff = {crf_ff:.4f}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
