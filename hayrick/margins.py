import re
import sys
from pathlib import Path

from . import spice

REQUIRED_V = 0.1
# Switches work in triode or cut off, so they have no saturation margin to keep. They are known by
# their gates (the LO-driven mixer gates and the trim pins), which survive extraction.
SWITCH_GATE = re.compile(r"(^|\.)(trim[0-2]|xmixer\.g(0|90|180|270))$")
# The lo_bias generator's enable (bias M10) also works in triode by design: saturated, its own gate
# drive would set the branch current in place of R1, and lo_bias would stop tracking vdd/4.
ENABLE = re.compile(r"(^|\.)xbias\.xm10$")
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_[np]mos)\s+(\S+)\s+(\S+)\s")
MARGIN = re.compile(r"^@(n\.\S+)\[vsat\]\s*=\s*(\S+)\s*$")
PER_PRINT = 20


def read_devices(path):
    """The MOS devices of an expanded listing, by their full names, switches left out."""
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    found = [match for match in map(DEVICE.match, path.read_text().splitlines()) if match]
    names = [match.group(1) for match in found
             if not SWITCH_GATE.search(match.group(3)) and not ENABLE.search(label(match.group(1)))]
    if not names:
        raise spice.DataError(f"{path} lists no MOS device")
    return names


def print_commands(names, output):
    return ["op", *spice.batched_prints([f"@{name}[vsat]" for name in names], output, PER_PRINT)]


def read_margins(path, names):
    """vds - vdss of every named device, from the print lines; each must appear once."""
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    margins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = MARGIN.match(line.strip())
        try:
            value = float(found.group(2)) if found else None
        except ValueError:
            value = None
        if value is None:
            raise spice.DataError(f"{path}:{number}: cannot read '{line.strip()}'")
        margins[found.group(1)] = value
    missing = [name for name in names if name not in margins]
    if missing:
        raise spice.DataError(f"{path} has no margin for {missing[0]} and {len(missing) - 1} more")
    return {name: margins[name] for name in names}


def label(name):
    """n.xdut.xlnta.xmn1.nsg13_lv_nmos is xdut.xlnta.xmn1."""
    return name[2:].rsplit(".", 1)[0]


def worst(margins):
    name = min(margins, key=lambda one: (margins[one], one))
    return name, margins[name]


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m hayrick.margins TEMPLATE")
    folder = Path(spice.environment_path("SIGNOFF_DIR"))
    try:
        (folder / "margins.txt").unlink(missing_ok=True)
        spice.run(spice.write_deck(arguments[0], folder, ["op", "listing expand > listing.txt"], name="listing"), folder)
        names = read_devices(folder / "listing.txt")
        spice.run(spice.write_deck(arguments[0], folder, print_commands(names, "margins.txt")), folder)
        margins = read_margins(folder / "margins.txt", names)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"margins: {error}") from None
    for name, value in sorted(margins.items(), key=lambda item: item[1]):
        if value < 1.5 * REQUIRED_V:
            print(f"margin {label(name)} {value:.3f} V")
    name, value = worst(margins)
    print(f"{len(margins)} devices, worst {label(name)}")
    print(f"worst_margin_v = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
