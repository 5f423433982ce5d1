import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ring, spice

TARGET_HZ = 2e6
CODES = range(8)
MID_CODE = 4
SWEEP = "ac dec 100 0.2meg 10meg"
WANTED, IMAGE = 1, -1
RIPPLE_BAND_HZ = (1.5e6, 2.5e6)


@dataclass
class Response:
    """Summed I and Q output power of one trim code against frequency, for both input sequences."""

    frequency: list
    wanted: list
    image: list


@dataclass
class Result:
    code: int
    centre_hz: float
    rejection_db: float
    untrimmed_hz: float
    centres: dict
    edges: list


def interpolate(frequency, values, at):
    """A positive quantity (power, |Z_T|) at one frequency, linear in log frequency and log value."""
    if not frequency[0] <= at <= frequency[-1]:
        raise spice.DataError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    for index in range(1, len(frequency)):
        if frequency[index] >= at:
            low, high = index - 1, index
            break
    if values[low] <= 0 or values[high] <= 0:
        raise spice.DataError(f"the value at {at:g} Hz is not positive")
    share = math.log(at / frequency[low]) / math.log(frequency[high] / frequency[low])
    return math.exp(math.log(values[low]) + share * math.log(values[high] / values[low]))


def centre(frequency, power):
    """Peak of the wanted response, refined by a parabola through the three highest points in log-log.

    A peak at the sweep's edge gives that edge, which lies far outside the centre's window.
    """
    peak = max(range(len(power)), key=power.__getitem__)
    if peak in (0, len(power) - 1):
        return frequency[peak]
    x = [math.log(frequency[peak + step]) for step in (-1, 0, 1)]
    y = [math.log(power[peak + step]) for step in (-1, 0, 1)]
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
    return math.exp(-b / (2 * a)) if a < 0 else frequency[peak]


def rejection_db(response, at=TARGET_HZ):
    """Wanted over image output power of one code at one frequency, in dB."""
    return 10 * math.log10(interpolate(response.frequency, response.wanted, at)
                           / interpolate(response.frequency, response.image, at))


def ripple_db(response, band=RIPPLE_BAND_HZ):
    """Largest over smallest wanted power within the band, in dB; the band's edges are interpolated."""
    inside = [power for frequency, power in zip(response.frequency, response.wanted) if band[0] < frequency < band[1]]
    edges = [interpolate(response.frequency, response.wanted, edge) for edge in band]
    values = inside + edges
    return 10 * math.log10(max(values) / min(values))


def search(responses):
    """Pick the code whose centre lies nearest the target; ties go to the lower code."""
    if MID_CODE not in responses:
        raise spice.DataError(f"code {MID_CODE} is missing, so the untrimmed centre is unknown")
    centres = {code: centre(item.frequency, item.wanted) for code, item in responses.items()}
    code = min(sorted(centres), key=lambda one: abs(centres[one] - TARGET_HZ))
    edges = [one for one, item in responses.items() if centres[one] in (item.frequency[0], item.frequency[-1])]
    return Result(code, centres[code], rejection_db(responses[code]), centres[MID_CODE], centres, sorted(edges))


# TABLES
# Each code and input sequence writes its tables at two places: the IP's outputs (the whole
# baseband) and the first stage's outputs, ahead of the second-order stage.
OUTPUT, FIRST = "", "_first"
NODES = {OUTPUT: "out", FIRST: "first"}


def sequence_word(sequence):
    return "wanted" if sequence == WANTED else "image"


def table_name(code, sequence, place=OUTPUT):
    return f"trim_code{code}_{sequence_word(sequence)}{place}.txt"


def transimpedance_name(code, sequence, place=OUTPUT):
    return f"trim_code{code}_{sequence_word(sequence)}{place}_zt.txt"


def first_transimpedance_name(code, sequence):
    """The transimpedance table read at the first stage's outputs."""
    return transimpedance_name(code, sequence, FIRST)


def phasor_name(code, sequence, place=OUTPUT):
    return f"trim_code{code}_{sequence_word(sequence)}{place}_iq.txt"


def first_phasor_name(code, sequence):
    """The phasor table read at the first stage's outputs, the second-order stage's inputs."""
    return phasor_name(code, sequence, FIRST)


def read_response(folder, code, place=OUTPUT):
    """The two power tables that the control block writes for one code at one place."""
    tables = {}
    for sequence in (WANTED, IMAGE):
        tables[sequence_word(sequence)] = spice.read_table(Path(folder) / table_name(code, sequence, place), 2)
    frequency = [row[0] for row in tables["wanted"]]
    if frequency != [row[0] for row in tables["image"]]:
        raise spice.DataError(f"code {code}: the wanted and image sweeps differ in frequency")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise spice.DataError(f"code {code}: frequencies do not rise")
    return Response(frequency, [row[1] for row in tables["wanted"]], [row[1] for row in tables["image"]])


def search_commands():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        for sequence in (WANTED, IMAGE):
            lines += [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}",
                      f"alterparam seq={sequence}", "reset", SWEEP]
            for place, node in NODES.items():
                lines += [f"let vi = v({node}_ip) - v({node}_in)", f"let vq = v({node}_qp) - v({node}_qn)",
                          "let power = mag(vi)^2 + mag(vq)^2",
                          f"wrdata {table_name(code, sequence, place)} power",
                          *transimpedance_table(transimpedance_name(code, sequence, place)),
                          *phasor_table(phasor_name(code, sequence, place))]
            lines.append("destroy all")
    return lines


def phasor_table(name):
    """Control lines that write the differential I and Q phasors vi and vq (real, imaginary each)."""
    return ["let vi_re = real(vi)", "let vi_im = imag(vi)", "let vq_re = real(vq)", "let vq_im = imag(vq)",
            f"wrdata {name} vi_re vi_im vq_re vq_im"]


def transimpedance_table(name):
    """Control lines that write vi / i_d,I (real, imaginary) and |i_d| per unit source current."""
    return ["let zt = vi / ((i(vinput_ip) - i(vinput_in)) / 2)",
            "let zt_re = real(zt)", "let zt_im = imag(zt)",
            "let share = mag((i(vinput_ip) - i(vinput_in)) / 2)",
            f"wrdata {name} zt_re zt_im share"]


def read_phasors(folder, name):
    """Frequencies and the complex I and Q output phasors of one phasor table."""
    rows = spice.read_table(Path(folder) / name, 5)
    frequency = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise spice.DataError(f"{name}: frequencies do not rise")
    return frequency, [complex(row[1], row[2]) for row in rows], [complex(row[3], row[4]) for row in rows]


def magnitude_at(folder, name, part, at=TARGET_HZ):
    """|part(I, Q)| of a phasor table at one frequency."""
    frequency, in_phase, quadrature = read_phasors(folder, name)
    try:
        return interpolate(frequency, [abs(part(i, q)) for i, q in zip(in_phase, quadrature)], at)
    except spice.DataError as error:
        raise spice.DataError(f"{name}: {error}") from None


def imbalance_db(folder, code, place=FIRST, at=TARGET_HZ):
    """I over Q output amplitude in dB under the wanted drive, at one frequency."""
    name = phasor_name(code, WANTED, place)
    return 20 * math.log10(magnitude_at(folder, name, lambda i, q: i, at) / magnitude_at(folder, name, lambda i, q: q, at))


def leak_db(folder, code, at=TARGET_HZ):
    """The wanted sequence at the outputs under the wanted drive over that under the image drive, in dB.

    With phasors V_I and V_Q, v_I - j v_Q holds (V_I - j V_Q) / 2 at +f: an ideal image drive leaves
    none of it, and I/Q mismatch lets the image into the wanted channel.
    """
    def wanted(i, q):
        return (i - 1j * q) / 2
    return 20 * math.log10(magnitude_at(folder, phasor_name(code, WANTED), wanted, at)
                           / magnitude_at(folder, phasor_name(code, IMAGE), wanted, at))


def run_search(template, folder, prelude=()):
    """Every code of the template's baseband in one ngspice run, and the code that the search picks."""
    spice.run(spice.write_deck(template, folder, search_commands(), prelude), folder)
    return search({code: read_response(folder, code) for code in CODES})


def trimmed(template, folder):
    """C_rf from the probe, the search with the ring that it gives, and control lines that set both."""
    crf_ff, length = ring.measure(folder)
    result = run_search(template, folder, ring.commands(length))
    return crf_ff, result, ring.commands(length) + code_commands(result.code)


def code_commands(code):
    """Control lines that set a deck's trim parameters b0 to b2 to code."""
    return [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(3)] + ["reset"]


def transimpedance_at(folder, code, at=TARGET_HZ):
    """|Z_T| in ohm of the wanted sequence at one frequency, from the search's table of code."""
    name = transimpedance_name(code, WANTED)
    rows = spice.read_table(Path(folder) / name, 4)
    frequency = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise spice.DataError(f"{name}: frequencies do not rise")
    try:
        return interpolate(frequency, [abs(complex(row[1], row[2])) for row in rows], at)
    except spice.DataError as error:
        raise spice.DataError(f"{name}: {error}") from None


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m hayrick.trim TEMPLATE")
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        crf_ff, result, _ = trimmed(arguments[0], folder)
        first = read_response(folder, result.code, FIRST)
        first_centre = centre(first.frequency, first.wanted)
        first_rejection = rejection_db(first)
        ripple = ripple_db(read_response(folder, result.code))
        imbalance = imbalance_db(folder, result.code)
        leak = leak_db(folder, result.code)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"trim: {error}") from None
    print(f"crf_ff = {crf_ff:.4f}")
    for code, value in sorted(result.centres.items()):
        edge = " (the wanted response peaks at the sweep's edge)" if code in result.edges else ""
        print(f"code {code} centre {value / 1e6:.4f} MHz{edge}")
    print(f"code = {result.code}")
    print(f"fc_mhz = {result.centre_hz / 1e6:.4f}")
    print(f"fc_untrimmed_mhz = {result.untrimmed_hz / 1e6:.4f}")
    print(f"ir_db = {result.rejection_db:.3f}")
    print(f"ripple_db = {ripple:.3f}")
    print(f"first_fc_mhz = {first_centre / 1e6:.4f}")
    print(f"first_ir_db = {first_rejection:.3f}")
    print(f"stage_ir_db = {result.rejection_db - first_rejection:.3f}")
    print(f"image_leak_db = {leak:.3f}")
    print(f"iq_imbalance_signed_db = {imbalance:.3f}")
    print(f"iq_imbalance_db = {abs(imbalance):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
