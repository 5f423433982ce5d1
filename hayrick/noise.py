import math
import sys
from pathlib import Path

from . import spice, trim

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0
LO_HZ = 2.44e9
BAND_HZ = (1.5e6, 2.5e6)
HARMONICS = (3, 5, 7)
# Fundamental conversion of a four-phase 25 % mixer from RF current to i_d = (i_p - i_n)/2: each
# side takes the first Fourier term of a 25 % window, 2 sin(pi/4)/pi, halved by the mixing, and
# i_p and i_n carry it with opposite signs.
MIXER_CONVERSION = math.sqrt(2) / (2 * math.pi)
IF_HZ = 2e6


class Table:
    """Columns of a sweep against frequency, interpolated linearly between neighbouring points."""

    def __init__(self, rows, name):
        self.name = name
        self.rows = sorted(rows)
        if any(b[0] <= a[0] for a, b in zip(self.rows, self.rows[1:])):
            raise spice.DataError(f"{name}: a frequency appears twice")

    def at(self, frequency, column):
        rows = self.rows
        for low, high in zip(rows, rows[1:]):
            if low[0] <= frequency <= high[0]:
                if high[0] - low[0] > 0.01 * frequency:
                    raise spice.DataError(f"{place(self.name, frequency)}: the nearest points are too far apart")
                share = (frequency - low[0]) / (high[0] - low[0])
                return low[column] + share * (high[column] - low[column])
        raise spice.DataError(f"{place(self.name, frequency)}: no data there")

    def point(self, frequency, column):
        """The value of a row at exactly this frequency."""
        for row in self.rows:
            if math.isclose(row[0], frequency, rel_tol=1e-9):
                return row[column]
        raise spice.DataError(f"{place(self.name, frequency)}: no point there")


def place(name, frequency):
    return f"{name} at {frequency:.6g} Hz"


def folded_sidebands(harmonic, offset):
    """RF frequencies around harmonic n that land on the wanted and on the image sequence at IF offset.

    Harmonics 5, 9, ... keep the fundamental's phase order, and 3, 7, ... reverse it.
    """
    above, below = harmonic * LO_HZ + offset, harmonic * LO_HZ - offset
    return (above, below) if harmonic % 4 == 1 else (below, above)


def spot_terms(rf, baseband, kelvin):
    """The IF offsets in the band and, for each share of F, its density at the EMF at every offset.

    rf columns: frequency, noise at the source EMF (V^2/Hz, at the corner temperature), |i_tia / v_emf|^2.
    baseband columns: frequency, I output noise (V^2/Hz), |Z_T|^2 wanted, |Z_T|^2 image.
    """
    if kelvin <= 0:
        raise spice.DataError(f"temperature {kelvin} K is not physical")
    source_now = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    source_ref = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM

    def referred(frequency):
        total = rf.at(frequency, 1)
        if total < source_now * (1 - 1e-6):
            raise spice.DataError(f"{place(rf.name, frequency)}: noise below the source's own")
        return total - source_now + source_ref

    points = [row for row in baseband.rows if BAND_HZ[0] * (1 - 1e-9) <= row[0] <= BAND_HZ[1] * (1 + 1e-9)]
    if len(points) < 3 or points[0][0] > BAND_HZ[0] * 1.01 or points[-1][0] < BAND_HZ[1] * 0.99:
        raise spice.DataError(f"{baseband.name} does not cover {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")

    parts = {"rf": [], "image": [], "harmonics": [], "baseband": []}
    frequencies = []
    for offset, output_noise, wanted, image in points:
        if wanted <= 0 or image < 0:
            raise spice.DataError(f"{place(baseband.name, offset)}: transimpedance is not positive")
        wanted_rf = LO_HZ + offset
        gain = rf.at(wanted_rf, 2)
        if gain <= 0:
            raise spice.DataError(f"{place(rf.name, wanted_rf)}: conversion is not positive")
        rejection = image / wanted

        def moved(frequency):
            return referred(frequency) * rf.at(frequency, 2) / gain

        parts["rf"].append(referred(wanted_rf) - source_ref)
        parts["image"].append(moved(LO_HZ - offset) * rejection)
        folded = 0
        for harmonic in HARMONICS:
            wanted_side, image_side = folded_sidebands(harmonic, offset)
            folded += (moved(wanted_side) + moved(image_side) * rejection) / harmonic ** 2
        parts["harmonics"].append(folded)
        parts["baseband"].append(output_noise / (wanted * MIXER_CONVERSION ** 2 * gain))
        frequencies.append(offset)
    return frequencies, parts


def spot_factors(rf, baseband, kelvin):
    """(IF offset, spot noise factor) at every baseband point in the band, source referred to 290 K."""
    frequencies, parts = spot_terms(rf, baseband, kelvin)
    source_ref = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM
    return [(frequency, 1 + sum(values[index] for values in parts.values()) / source_ref)
            for index, frequency in enumerate(frequencies)]


def noise_factor(rf, baseband, kelvin):
    """Integrated noise factor over the band from the spot terms, and each share of it."""
    frequencies, parts = spot_terms(rf, baseband, kelvin)
    source_ref = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM

    def integral(values):
        return sum((f2 - f1) * (v1 + v2) / 2 for f1, f2, v1, v2 in zip(frequencies, frequencies[1:], values, values[1:]))

    span = frequencies[-1] - frequencies[0]
    shares = {name: integral(values) / (span * source_ref) for name, values in parts.items()}
    return 1 + sum(shares.values()), shares


def read_rf(folder):
    folder = Path(folder)
    noise = spice.read_table(folder / "rf_noise.txt", 2)
    gain = {row[0]: row[1] for row in spice.read_table(folder / "rf_ac.txt", 2)}
    return Table([[frequency, value, matched(gain, frequency, "rf_ac.txt")] for frequency, value in noise], "rf")


def read_baseband(folder):
    folder = Path(folder)
    noise = spice.read_table(folder / "if_noise.txt", 2)
    wanted = {row[0]: row[1] for row in spice.read_table(folder / "if_ac_wanted.txt", 2)}
    image = {row[0]: row[1] for row in spice.read_table(folder / "if_ac_image.txt", 2)}
    return Table([[frequency, value, matched(wanted, frequency, "if_ac_wanted.txt"), matched(image, frequency, "if_ac_image.txt")]
                  for frequency, value in noise], "baseband")


def matched(table, frequency, name):
    for key, value in table.items():
        if math.isclose(key, frequency, rel_tol=1e-9):
            return value
    raise spice.DataError(f"{name} has no point at {frequency:.9g} Hz, where the noise run has one")


def implied_gain_db(rf, baseband):
    """Gain from the source EMF to the differential output at the IF that the two runs imply."""
    return 10 * math.log10(MIXER_CONVERSION ** 2 * rf.at(LO_HZ + IF_HZ, 2) * baseband.point(IF_HZ, 2))


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hayrick.noise TRIM_TEMPLATE NOISE_TEMPLATE")
    trim_template, noise_template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        kelvin = spice.corner_kelvin()
    except spice.SimulationError as error:
        raise SystemExit(f"noise: {error}") from None
    try:
        _, result, setting = trim.trimmed(trim_template, folder)
        code = result.code
        log = spice.run(spice.write_deck(noise_template, folder, prelude=setting), folder)
        impedance = dict(spice.figures(log)).get("zin_ohm")
        if impedance is None:
            raise spice.DataError(f"{noise_template} printed no zin_ohm")
        rf, baseband = read_rf(folder), read_baseband(folder)
        factor, shares = noise_factor(rf, baseband, kelvin)
        gain = implied_gain_db(rf, baseband)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"noise: {error}") from None
    print(f"code = {code}")
    for name, share in shares.items():
        print(f"share of F from {name}: {share:.4f}")
    print(f"implied_gain_db = {gain:.3f}")
    print(f"zin_ohm = {float(impedance):.1f}")
    print("estimate from .noise with the mixer equivalent, switches held on, source at 290 K")
    print(f"nf_db = {10 * math.log10(factor):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
