import re
import sys
from pathlib import Path

from . import spice

REFERENCE_K = 290.0
SOURCE = "rsrc"
THIRD_HARMONIC_WEIGHT = 1 / 9
ITEM = re.compile(r"^onoise_(.+?) = (\S+)$")
PLAIN = re.compile(r"^(inoise_spectrum|onoise_spectrum) = \S+$")
FREQUENCY = re.compile(r"^frequency = (\S+)$")


def read_items(path, hertz):
    """Output noise density of every noise generator in a `print all` dump of a one-point noise run
    at hertz, in V^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    items = {}
    frequencies = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or PLAIN.match(line.strip()):
            continue
        if FREQUENCY.match(line.strip()):
            frequencies.append(float(FREQUENCY.match(line.strip()).group(1)))
            continue
        found = ITEM.match(line.strip())
        try:
            value = float(found.group(2)) if found else None
        except ValueError:
            value = None
        if value is None or value < 0:
            raise spice.DataError(f"{path}:{number}: cannot read '{line.strip()}'")
        items[found.group(1)] = value ** 2
    if not items:
        raise spice.DataError(f"{path} holds no noise generators")
    if len(frequencies) != 1 or abs(frequencies[0] / hertz - 1) > 1e-6:
        raise spice.DataError(f"{path} is not one point at {hertz:.6g} Hz")
    return items


def instance(name):
    """The instance that a generator belongs to.

    A compact model's generators end in its model (n.xif.xtia_i.xm4n.nsg13_lv_pmos is
    xif.xtia_i.xm4n); a built-in element's end in its own name (r.xswitch.rdrive is xswitch.rdrive).
    """
    parts = name.split(".")
    if len(parts) < 2:
        return name
    return ".".join(parts[1:-1] if parts[0] == "n" and len(parts) > 2 else parts[1:])


def by_instance(items):
    """Each instance's total, from the generators that are not parts of another (flicker, thermal, ends)."""
    names = set(items)
    totals = {}
    for name, value in items.items():
        cuts = [index for index, letter in enumerate(name) if letter in "_ "]
        if any(name[:index] in names for index in cuts):
            continue
        totals[instance(name)] = totals.get(instance(name), 0.0) + value
    return totals


def rf_shares(fundamental, third, kelvin):
    """Shares of F - 1 at the wanted channel and from the third harmonic's fold, source referred to 290 K."""
    source = fundamental.get(SOURCE)
    if not source:
        raise spice.DataError(f"the source resistor {SOURCE} makes no noise at the wanted channel")
    reference = source * REFERENCE_K / kelvin
    wanted = {name: value / reference for name, value in by_instance(fundamental).items() if name != SOURCE}
    folded = {name: value * THIRD_HARMONIC_WEIGHT / reference for name, value in by_instance(third).items()}
    folded[SOURCE] = folded.get(SOURCE, 0.0) * REFERENCE_K / kelvin
    return wanted, folded


def fractions(items):
    totals = by_instance(items)
    whole = sum(totals.values())
    if whole <= 0:
        raise spice.DataError("the output noise is zero")
    return {name: value / whole for name, value in totals.items()}


GROUPS = ((re.compile(r"xtia_[iq]"), "xtia_*"), (re.compile(r"xring\d"), "xring*"),
          (re.compile(r"xload\..*"), "xload"), (re.compile(r"(\.xm\w*?)[pn]$"), r"\1*"))


def grouped(shares):
    """Shares summed over the I and Q TIAs, the two sides of each TIA, the ring and the whole load."""
    totals = {}
    for name, value in shares.items():
        for pattern, replacement in GROUPS:
            name = pattern.sub(replacement, name)
        totals[name] = totals.get(name, 0.0) + value
    return totals


def table(title, shares, unit, rows):
    lines = [f"| {title} | {unit} |", "|---|---|"]
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:rows]:
        lines.append(f"| {name} | {value * 100:.1f} % |" if unit == "share of output" else f"| {name} | {value:.3f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hayrick.contributors RUN_FOLDER TEMPERATURE_C")
    folder = Path(arguments[0])
    try:
        kelvin = float(arguments[1]) + 273.15
        wanted, folded = rf_shares(read_items(folder / "items_rf_fundamental.txt", 2.442e9),
                                   read_items(folder / "items_rf_third.txt", 7.318e9), kelvin)
        baseband = fractions(read_items(folder / "items_if.txt", 2e6))
    except ValueError as error:
        raise SystemExit(f"contributors: {error}") from None
    print(table("LNTA side at 2.442 GHz", wanted, "share of F", 12))
    print(f"\nSum {sum(wanted.values()):.3f}\n")
    print(table("Third harmonic at 7.318 GHz", folded, "share of F", 8))
    print(f"\nSum {sum(folded.values()):.3f}\n")
    print(table("Baseband at 2 MHz", grouped(baseband), "share of output", 8))


if __name__ == "__main__":
    main(sys.argv[1:])
