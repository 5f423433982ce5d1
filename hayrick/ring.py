import re
import sys
from pathlib import Path

from . import spice

PROBE = Path("benches/rf_node.sp")
MEASURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def measure(folder):
    """C_rf in fF and the ring's rppd length in m, from the probe run at the corner."""
    found = dict(spice.figures(spice.run(spice.write_deck(PROBE, folder), folder)))
    try:
        crf_ff, length_um = float(found["crf_ff"]), float(found["ring_length_um"])
    except KeyError as missing:
        raise spice.DataError(f"the C_rf probe printed no {missing}") from None
    if not 0 < crf_ff < 1000 or not 0 < length_um < 1000:
        raise spice.DataError(f"C_rf of {crf_ff} fF gives a ring of {length_um} um, outside any sane range")
    return crf_ff, length_um * 1e-6


def commands(length):
    """Control lines that give a deck's mixer_ring the measured length; a reset must follow."""
    return [f"alterparam lring={length:.6e}"]


def measures(log):
    """Every "name = number" that a deck's .meas and echo lines print, the first of each name."""
    found = {}
    for name, value in MEASURE_LINE.findall(log):
        found.setdefault(name, value)
    return found


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m hayrick.ring DECK")
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        crf_ff, length = measure(folder)
        log = spice.run(spice.write_deck(arguments[0], folder, prelude=commands(length) + ["reset"]), folder)
        found = measures(log)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"ring: {error}") from None
    if not found:
        raise SystemExit(f"ring: {arguments[0]} printed no figure")
    print(f"crf_ff = {crf_ff:.4f}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
