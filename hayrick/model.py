import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import chain, noise, rtl, spice, trim

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
WANTED_HZ = 2e6
FLAT_HZ = 1e12
FIT_BAND_HZ = (1e6, 3e6)
FAR_POLE_HZ = 100e6


@dataclass
class Pole:
    centre_hz: float
    half_bandwidth_hz: float
    zt_ohm: float


@dataclass
class Stage:
    pole1_centre_hz: float
    pole1_half_bandwidth_hz: float
    pole2_centre_hz: float
    pole2_half_bandwidth_hz: float
    gain: complex


# COMPLEX POLE PER CODE
def fit_pole(points):
    """First-order complex pole H(f) = K / (1 + j (f - f_c) / B) through (f, H) points.

    1/H is a straight line a + b f, with b = j / (K B) and a / b = -f_c - j B.
    """
    if len(points) < 3:
        raise spice.DataError(f"{len(points)} points cannot fix a complex pole")
    if any(value == 0 for _, value in points):
        raise spice.DataError("a transimpedance of zero has no pole")
    frequencies = [frequency for frequency, _ in points]
    inverses = [1 / value for _, value in points]
    mean_f = sum(frequencies) / len(points)
    mean_inverse = sum(inverses) / len(points)
    spread = sum((frequency - mean_f) ** 2 for frequency in frequencies)
    if spread == 0:
        raise spice.DataError("the points share one frequency")
    slope = sum((frequency - mean_f) * (inverse - mean_inverse) for frequency, inverse in zip(frequencies, inverses)) / spread
    if slope == 0:
        raise spice.DataError("the transimpedance does not change with frequency")
    ratio = (mean_inverse - slope * mean_f) / slope
    centre, half_bandwidth = -ratio.real, -ratio.imag
    if half_bandwidth <= 0:
        raise spice.DataError(f"the fitted pole has a half bandwidth of {half_bandwidth:g} Hz, so it is not stable")
    return Pole(centre, half_bandwidth, abs(1j / (slope * half_bandwidth)))


def in_band(frequency):
    return FIT_BAND_HZ[0] * (1 - 1e-9) <= frequency <= FIT_BAND_HZ[1] * (1 + 1e-9)


def read_pole(folder, code):
    """(f, H(f)) of one code's first stage from the trim search's tables at its outputs, 1 to 3 MHz:
    the wanted sequence gives H(+f); the image gives H(-f), conjugated.

    With Q leading I the complex input i_I - j i_Q turns at +f, and with Q lagging at -f, where
    the I output's phasor is the conjugate of H(-f).
    """
    points = []
    for sequence in (trim.WANTED, trim.IMAGE):
        for frequency, real, imaginary, _ in spice.read_table(Path(folder) / trim.first_transimpedance_name(code, sequence), 4):
            if not in_band(frequency):
                continue
            value = complex(real, imaginary)
            points.append((frequency, value) if sequence == trim.WANTED else (-frequency, value.conjugate()))
    return points


def read_share(folder, code):
    """Share of the quadrature source current that enters the TIA inputs at the wanted 2 MHz.

    The rest circulates in the mixer's IF source admittance (the ring).
    """
    name = trim.transimpedance_name(code, trim.WANTED)
    rows = spice.read_table(Path(folder) / name, 4)
    for (f1, _, _, s1), (f2, _, _, s2) in zip(rows, rows[1:]):
        if f1 <= WANTED_HZ <= f2 and f2 > f1:
            share = s1 + (WANTED_HZ - f1) / (f2 - f1) * (s2 - s1)
            if not 0 < share <= 1.01:
                raise spice.DataError(f"a share of {share} of the mixer current reaches the TIA")
            return share
    raise spice.DataError(f"{name} does not span {WANTED_HZ:g} Hz")


# SECOND-ORDER STAGE PER CODE
def solve(matrix, vector):
    """x of matrix x = vector by Gaussian elimination with partial pivoting; vector may be complex."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise spice.DataError("the points do not fix the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            rows[row] = [value - share * lead for value, lead in zip(rows[row], rows[column])]
    result = [0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_stage(points):
    """Two complex poles H(f) = K / ((1 + j (f - f1) / B1)(1 + j (f - f2) / B2)) through (f, H) points.

    1/H = a + b f + c f^2 is linear in a, b and c, fitted by least squares with f in MHz. Its roots
    are f_k + j B_k, and c = -1 / (K B1 B2). Pole 1 is the one of lower centre.
    """
    if len(points) < 4:
        raise spice.DataError(f"{len(points)} points cannot fix two complex poles")
    if any(value == 0 for _, value in points):
        raise spice.DataError("a response of zero has no poles")
    if len({frequency for frequency, _ in points}) < 3:
        raise spice.DataError("the points hold fewer than three frequencies")
    scaled = [(frequency / 1e6, 1 / value) for frequency, value in points]
    matrix = [[sum(x ** (row + column) for x, _ in scaled) for column in range(3)] for row in range(3)]
    a, b, c = solve(matrix, [sum(x ** row * inverse for x, inverse in scaled) for row in range(3)])
    if c == 0:
        raise spice.DataError("the response is not second order")
    root = cmath.sqrt(b * b - 4 * a * c)
    poles = sorted(((-b + sign * root) / (2 * c) for sign in (1, -1)), key=lambda pole: (pole.real, pole.imag))
    for pole in poles:
        if abs(pole) * 1e6 > FAR_POLE_HZ:
            raise spice.DataError(f"a fitted pole lies at {pole.real:.4g} + j {pole.imag:.4g} MHz, far beyond the sweep, "
                                  "so the response is not second order")
        if pole.imag <= 0:
            raise spice.DataError(f"the fitted pole at {pole.real:.4g} MHz has a half bandwidth of "
                                  f"{pole.imag * 1e6:g} Hz, so it is not stable")
    gain = -1 / (c * poles[0].imag * poles[1].imag)
    return Stage(poles[0].real * 1e6, poles[0].imag * 1e6, poles[1].real * 1e6, poles[1].imag * 1e6, gain)


def read_stage(folder, code):
    """(f, H2(f)) of one code's second-order stage, 1 to 3 MHz, from the phasors at its inputs and outputs.

    The wanted drive gives H2(+f) and the image drive the conjugate of H2(-f). Each is the ratio of
    one sequence's part of y = v_I - j v_Q at the outputs and at the inputs, (I - jQ) / 2 for the
    wanted and, conjugated, (I + jQ) / 2 for the image. That leaves out what the first stage lets
    through of the other sequence, which v_I alone would not.
    """
    points = []
    for sequence in (trim.WANTED, trim.IMAGE):
        inputs, outputs = trim.first_phasor_name(code, sequence), trim.phasor_name(code, sequence)
        frequency, first_i, first_q = trim.read_phasors(folder, inputs)
        output_frequency, output_i, output_q = trim.read_phasors(folder, outputs)
        if len(frequency) != len(output_frequency) or not all(
                math.isclose(one, other, rel_tol=1e-9) for one, other in zip(frequency, output_frequency)):
            raise spice.DataError(f"{inputs} and {outputs} differ in frequency")
        turn = -1j if sequence == trim.WANTED else 1j
        for at, in_i, in_q, out_i, out_q in zip(frequency, first_i, first_q, output_i, output_q):
            if not in_band(at):
                continue
            drive = in_i + turn * in_q
            if drive == 0:
                raise spice.DataError(f"{inputs}: no signal at the stage's inputs at {at:g} Hz")
            value = (out_i + turn * out_q) / drive
            points.append((at, value) if sequence == trim.WANTED else (-at, value.conjugate()))
    return points


def baseband_parameters(folder):
    """Model parameters of both stages of every code from the trim search's tables."""
    parameters = {}
    for code in trim.CODES:
        try:
            pole = fit_pole(read_pole(folder, code))
            stage = fit_stage(read_stage(folder, code))
        except spice.DataError as error:
            raise spice.DataError(f"code {code}: {error}") from None
        parameters[f"load_centre_hz_{code}"] = pole.centre_hz
        parameters[f"load_half_bandwidth_hz_{code}"] = pole.half_bandwidth_hz
        parameters[f"load_zt_ohm_{code}"] = pole.zt_ohm
        parameters[f"stage_pole1_centre_hz_{code}"] = stage.pole1_centre_hz
        parameters[f"stage_pole1_half_bandwidth_hz_{code}"] = stage.pole1_half_bandwidth_hz
        parameters[f"stage_pole2_centre_hz_{code}"] = stage.pole2_centre_hz
        parameters[f"stage_pole2_half_bandwidth_hz_{code}"] = stage.pole2_half_bandwidth_hz
        parameters[f"stage_gain_re_{code}"] = stage.gain.real
        parameters[f"stage_gain_im_{code}"] = stage.gain.imag
    return parameters


# LNTA
def rf_bandwidth(gains):
    """Half bandwidth of a first-order roll-off about the LO.

    gains: (offset from the LO, |i_switch / v_emf|). 1/G^2 = (1 + f^2 / B^2) / G0^2 is a straight
    line in f^2. A gain that does not fall within the table's offsets gives FLAT_HZ.
    """
    if len(gains) < 3 or any(gain <= 0 for _, gain in gains):
        raise spice.DataError(f"the RF gain table is short or not positive: {gains}")
    xs = [offset ** 2 for offset, _ in gains]
    ys = [1 / gain ** 2 for _, gain in gains]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    intercept = mean_y - slope * mean_x
    if intercept <= 0:
        raise spice.DataError("the RF gain table gives no gain at the LO")
    return math.sqrt(intercept / slope) if slope > 0 else FLAT_HZ


def compression_ratio(rows):
    """g3 / g1 of i = g1 v + g3 v^3 from the fundamental I1 at EMF amplitudes A: I1 / A = g1 + 3/4 g3 A^2."""
    if len({amplitude for amplitude, _ in rows}) < 2 or any(amplitude <= 0 or current <= 0 for amplitude, current in rows):
        raise spice.DataError(f"the compression table needs two amplitudes and positive currents: {rows}")
    xs = [amplitude ** 2 for amplitude, _ in rows]
    ys = [current / amplitude for amplitude, current in rows]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    first = mean_y - slope * mean_x
    if first <= 0:
        raise spice.DataError("the fitted small-signal conversion is not positive")
    return 4 / 3 * slope / first


def read_compression(path):
    rows = []
    path = Path(path)
    if not path.is_file():
        raise spice.DataError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3 or words[0] != "compression":
                raise ValueError
            rows.append((float(words[1]), float(words[2])))
        except ValueError:
            raise spice.DataError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not rows:
        raise spice.DataError(f"{path} holds no data")
    return rows


# TIA INPUTS
def tia_c3(found):
    """c3 of i_out = i + c3 i^3 at the TIA inputs from the two-tone run on I, and its phase.

    The product at 2 f1 - f2 is 3/4 c3 A^2 conj(B) for phasors A and B of the tones, and reaches
    the output through Z_II at 2 MHz. The circuit's product is not in phase with a memoryless
    cubic's (memory at 100 and 198 MHz), so c3 keeps the product's size with the compressing
    sign, under which it adds to the LNTA's product rather than cancelling it, and the phase is
    printed.
    """
    try:
        value = {name: complex(float(found[name + "_re"]), float(found[name + "_im"]))
                 for name in ("zii", "product", "first", "second")}
    except KeyError as missing:
        raise spice.DataError(f"the two-tone run printed no {missing}") from None
    drive = 0.75 * value["zii"] * value["first"] ** 2 * value["second"].conjugate()
    if drive == 0:
        raise spice.DataError("the two-tone run has no drive at the TIA inputs")
    ratio = value["product"] / drive
    return -abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


# NOISE
def noise_commands():
    """Control lines that replace the noise template's own: its TIA level, then the RF noise at the
    wanted channel and the IF noise and Z_T at 2 MHz, one point each, in the template's table names.

    A one-point noise run without a summary makes its spectral plot alone, so that plot is current.
    """
    rf = f"{noise.LO_HZ + WANTED_HZ:.6e}"
    intermediate = f"{WANTED_HZ:.6e}"
    return ["set wr_singlescale", "set wr_vecnames",
            "op", "let level = v(if_ip)", "set level = $&level", 'echo "tia_level_v = $level"',
            "alterparam tia_level = $level", "reset",
            f"noise v(sense) vemf lin 1 {rf} {rf}", "let density = inoise_spectrum^2",
            "wrdata rf_noise.txt density",
            f"ac lin 1 {intermediate} {intermediate}", "let wanted = mag(v(if_oip) - v(if_oin))^2",
            "wrdata if_ac_wanted.txt wanted",
            f"noise v(if_oip, if_oin) iif_ip lin 1 {intermediate} {intermediate}",
            "let density = onoise_spectrum^2", "wrdata if_noise.txt density"]


def spot(path, frequency):
    """The value of a two-column table at exactly this frequency."""
    for row_frequency, value in spice.read_table(path, 2):
        if math.isclose(row_frequency, frequency, rel_tol=1e-9):
            return value
    raise spice.DataError(f"{path} has no point at {frequency:.9g} Hz")


def noise_densities(folder, kelvin):
    """LNTA noise at the EMF with the source taken out (V^2/Hz) and baseband noise at i_d (A^2/Hz)."""
    folder = Path(folder)
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    lnta = spot(folder / "rf_noise.txt", noise.LO_HZ + WANTED_HZ) - source
    if lnta < -1e-6 * source:
        raise spice.DataError("the noise at the EMF lies below the source's own")
    lnta = max(lnta, 0.0)
    transimpedance = spot(folder / "if_ac_wanted.txt", WANTED_HZ)
    if transimpedance <= 0:
        raise spice.DataError("the IF run has no transimpedance at the wanted channel")
    return lnta, spot(folder / "if_noise.txt", WANTED_HZ) / transimpedance


# PARAMETERS
def write_parameters(path, values):
    lines = [f"{name} {value:.9e}" if isinstance(value, float) else f"{name} {value}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# TOTAL IMAGE REJECTION
# Parameters that the short bench does not measure. The model is linear with them and both
# sequences meet the same LNTA and mixer, so they scale the gain and leave the image rejection.
PLACEHOLDERS = {
    "lnta_gm_s": 1.0,
    "lnta_half_bandwidth_hz": FLAT_HZ,
    "lnta_g3": 0.0,
    "lnta_noise_v2hz": 0.0,
    "mixer_conversion": 1.0,
    "mixer_if_share": 1.0,
    "tia_c3": 0.0,
    "baseband_noise_a2hz": 0.0,
}


def image_parameters(folder, code, kelvin):
    """Parameters of the image-rejection run: both stages from the search's tables, the code, the
    temperature and PLACEHOLDERS for the rest."""
    return {**PLACEHOLDERS, "code": code, "temperature_k": kelvin, **baseband_parameters(folder)}


def describe(parameters, code):
    """The fitted stages of one code (centre and half bandwidth in MHz), for the log."""
    def mhz(name):
        return f"{parameters[f'{name}_{code}'] / 1e6:.4f}"

    gain = complex(parameters[f"stage_gain_re_{code}"], parameters[f"stage_gain_im_{code}"])
    return (f"code {code}: first stage pole {mhz('load_centre_hz')} {mhz('load_half_bandwidth_hz')}, "
            f"zt {parameters[f'load_zt_ohm_{code}'] / 1e3:.1f} kohm; stage poles "
            f"{mhz('stage_pole1_centre_hz')} {mhz('stage_pole1_half_bandwidth_hz')} and "
            f"{mhz('stage_pole2_centre_hz')} {mhz('stage_pole2_half_bandwidth_hz')}, "
            f"gain {abs(gain):.4f} at {math.degrees(cmath.phase(gain)):.1f} deg")


def total(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m hayrick.model total TRIM")
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        kelvin = spice.corner_kelvin()
        crf_ff, result, _ = trim.trimmed(arguments[0], folder)
        parameters = image_parameters(folder, result.code, kelvin)
        write_parameters(Path(folder) / "model.params", parameters)
        modelled = rtl.run_both(Path(folder) / "model.params", "image")
    except (spice.DataError, spice.SimulationError, rtl.ModelError) as error:
        raise SystemExit(f"model: {error}") from None

    print(f"crf_ff = {crf_ff:.4f}")
    for code in trim.CODES:
        print(describe(parameters, code))
    print("placeholders, not measured by this bench, which reads only the image rejection: "
          + ", ".join(f"{name} {value:g}" for name, value in PLACEHOLDERS.items()))
    print(f"code = {result.code}")
    print(f"image_rejection_db = {modelled['image_rejection_db']:.3f}")
    print(f"first_image_rejection_db = {modelled['first_image_rejection_db']:.3f}")


def main(arguments):
    if arguments[:1] == ["total"]:
        total(arguments[1:])
        return
    if len(arguments) != 5:
        raise SystemExit("usage: python3 -m hayrick.model TRIM NOISE MODEL_RF MODEL_TWO_TONE CHAIN\n"
                         "       python3 -m hayrick.model total TRIM")
    trim_template, noise_template, rf_template, two_tone_template, chain_template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        kelvin = spice.corner_kelvin()
    except spice.SimulationError as error:
        raise SystemExit(f"model: {error}") from None
    pool = ThreadPoolExecutor(1)
    try:
        crf_ff, result, setting = trim.trimmed(trim_template, folder)
        stages = baseband_parameters(folder)
        # Where the search found no centre there is no wanted channel to refer a two-tone product
        # or a transistor gain to, so neither run is made and the model's IIP3 and gain error
        # stay unmeasured. The chain's transient, the bench's longest run, needs only the code, so
        # it runs beside the block runs.
        centred = result.code not in result.edges
        transistors = pool.submit(chain.measure, chain_template, folder, result.code) if centred else None

        deck = spice.write_deck(noise_template, folder, noise_commands(), setting, name="model_noise", own_control=False)
        found = dict(spice.figures(spice.run(deck, folder)))
        lnta_noise, baseband_noise = noise_densities(folder, kelvin)
        level = float(found["tia_level_v"])

        spice.run(spice.write_deck(rf_template, folder, prelude=[f"alterparam tia_level={level:.6f}", "reset"]), folder)
        gains = [(frequency - noise.LO_HZ, gain) for frequency, gain in spice.read_table(Path(folder) / "model_rf_gain.txt", 2)]
        wanted = [gain for offset, gain in gains if abs(offset - WANTED_HZ) < 1]
        if len(wanted) != 1:
            raise spice.DataError("the RF gain table has no single point at the wanted channel")
        ratio = compression_ratio(read_compression(Path(folder) / "model_rf_compression.txt"))

        c3, c3_phase = 0.0, None
        if centred:
            two_tone = dict(spice.figures(spice.run(spice.write_deck(two_tone_template, folder, prelude=setting), folder)))
            c3, c3_phase = tia_c3(two_tone)
        parameters = {
            "lnta_gm_s": wanted[0],
            "lnta_half_bandwidth_hz": rf_bandwidth(gains),
            "lnta_g3": ratio * wanted[0],
            "lnta_noise_v2hz": lnta_noise,
            "mixer_conversion": noise.MIXER_CONVERSION,
            "mixer_if_share": read_share(folder, result.code),
            "tia_c3": c3,
            "baseband_noise_a2hz": baseband_noise,
            "code": result.code,
            "temperature_k": kelvin,
        }
        parameters.update(stages)
        write_parameters(Path(folder) / "model.params", parameters)
        modelled = rtl.run_both(Path(folder) / "model.params", "figures")

        if centred:
            measured, transistor_gain = transistors.result()
        model_gain = float(modelled["gain_db"])
    except KeyError as missing:
        raise SystemExit(f"model: no figure {missing}") from None
    except (spice.DataError, spice.SimulationError, rtl.ModelError) as error:
        raise SystemExit(f"model: {error}") from None
    finally:
        pool.shutdown(cancel_futures=True)

    print(f"code = {result.code}")
    print(f"crf_ff = {crf_ff:.4f}")
    for name, value in parameters.items():
        print(f"parameter {name} {value}")
    if centred:
        print(f"tia_c3_phase_deg = {c3_phase:.1f}")
    for name, value in modelled.items():
        print(f"model {name} = {value}")
    print(f"model_gain_db = {model_gain:.3f}")
    if centred:
        print(f"conversion_ms = {measured['conversion_ms']}")
        print(f"zt_kohm = {measured['zt_kohm']}")
        print(f"transistor_gain_db = {transistor_gain:.3f}")
        print(f"gain_error_db = {abs(model_gain - transistor_gain):.3f}")
    else:
        print(f"no wanted channel: the wanted response of code {result.code} peaks at the search's edge, so "
              "neither the two-tone run nor the chain ran, and gain_error_db and iip3_oob_dbm are not measured")
    print(f"image_rejection_db = {float(modelled['image_rejection_db']):.3f}")
    print(f"first_image_rejection_db = {float(modelled['first_image_rejection_db']):.3f}")
    if centred:
        print(f"iip3_oob_dbm = {float(modelled['iip3_oob_dbm']):.3f}")
    print("estimate from input-referred densities at the wanted channel")
    print(f"model_nf_db = {float(modelled['nf_db']):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
