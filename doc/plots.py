import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a file from make, so the project root goes on the path for hayrick.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hayrick import noise, spice, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PLOTS = ("s11", "nf_if", "centre_code", "image_rejection", "passband")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
SIZE_INCH, DPI = (8, 5), 100

S11_LIMIT_DB = -9
BAND_GHZ = (2.40, 2.48)
CENTRE_WINDOW_MHZ = (1.8, 2.2)

CENTRE_LINE = re.compile(r"^code (\d) centre ([-+0-9.eE]+) MHz$")
PICKED_LINE = re.compile(r"^code = (\d)$")
NF_LINE = re.compile(r"^nf_db = ([-+0-9.eE]+)$")
TRIMMED_LINE = re.compile(r"^#\s*trimmed code (\d)\s*$")


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run signoff sim for {bench} at {corner}")
    return folder


def log_lines(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return [line.strip() for line in path.read_text().splitlines()]


def corner_temperatures(limits):
    return {entry["name"]: entry["temp"] for entry in tomllib.loads(Path(limits).read_text())["corner"]}


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_INCH, dpi=DPI)
    axes.grid(True, color="0.85")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# S11
def s11_sweep(folder):
    rows = spice.read_table(folder / "s11_sweep.txt", 2)
    return [row[0] / 1e9 for row in rows], [row[1] for row in rows]


def plot_s11(runs, corners, out):
    figure, axes = new_figure()
    axes.axvspan(*BAND_GHZ, color="0.9", label="2.40 to 2.48 GHz")
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="limit -9 dB")
    for corner in corners:
        frequency, s11 = s11_sweep(run_folder(runs, "s11", corner))
        axes.plot(frequency, s11, color=COLOURS[corner], label=corner)
    axes.set_xlim(2.3, 2.6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11, schematic LNTA with pad and bond wire")
    axes.legend(fontsize="small")
    save(figure, out / "s11.png")


# SPOT NF
def printed_nf(folder):
    values = [match.group(1) for match in map(NF_LINE.match, log_lines(folder / "command.log")) if match]
    if len(values) != 1:
        raise PlotError(f"{folder / 'command.log'} holds {len(values)} nf_db lines where one was expected")
    return float(values[0])


def plot_nf(runs, corners, temperatures, out):
    figure, axes = new_figure()
    for corner in corners:
        folder = run_folder(runs, "noise", corner)
        kelvin = temperatures[corner] + 273.15
        rf, baseband = noise.read_rf(folder), noise.read_baseband(folder)
        spots = noise.spot_factors(rf, baseband, kelvin)
        integrated = 10 * math.log10(noise.noise_factor(rf, baseband, kelvin)[0])
        printed = printed_nf(folder)
        # The legend must carry the bench's own figure, so a recomputation that drifts is an error.
        if abs(integrated - printed) > 0.0015:
            raise PlotError(f"{folder}: integrated NF {integrated:.3f} dB differs from the bench's {printed:.3f} dB")
        axes.plot([offset / 1e6 for offset, _ in spots], [10 * math.log10(value) for _, value in spots],
                  color=COLOURS[corner], label=f"{corner}, integrated {printed:.2f} dB")
    axes.axhline(9, color="tab:red", linestyle="--", linewidth=1, label="limit 9 dB (integrated)")
    axes.set_xlim(1.5, 2.5)
    axes.set_xlabel("IF offset above the LO (MHz)")
    axes.set_ylabel("Spot NF (dB)")
    axes.set_title("Spot NF, estimate from .noise, source at 290 K")
    axes.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(figure, out / "nf_if.png")


# CENTRE AGAINST CODE
def trim_log(folder):
    centres, picked = {}, []
    for line in log_lines(folder / "command.log"):
        match = CENTRE_LINE.match(line)
        if match:
            centres[int(match.group(1))] = float(match.group(2))
        match = PICKED_LINE.match(line)
        if match:
            picked.append(int(match.group(1)))
    if sorted(centres) != list(range(8)):
        raise PlotError(f"{folder / 'command.log'} has centres for codes {sorted(centres)}, not 0 to 7")
    if len(picked) != 1:
        raise PlotError(f"{folder / 'command.log'} holds {len(picked)} 'code =' lines where one was expected")
    return centres, picked[0]


def plot_centre(runs, corners, out):
    figure, axes = new_figure()
    axes.axhspan(*CENTRE_WINDOW_MHZ, color="0.9", label="1.8 to 2.2 MHz")
    for corner in corners:
        centres, code = trim_log(run_folder(runs, "trim", corner))
        codes = sorted(centres)
        axes.plot(codes, [centres[one] for one in codes], color=COLOURS[corner], marker=".", label=f"{corner}, code {code}")
        axes.plot([code], [centres[code]], color=COLOURS[corner], marker="o", markersize=10, fillstyle="none")
    axes.set_xticks(range(8))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Complex-pole centre (MHz)")
    axes.set_title("Centre against trim code, extracted baseband (circles: picked code)")
    axes.legend(fontsize="small")
    save(figure, out / "centre_code.png")


# IMAGE REJECTION
def ir_record(path):
    """Wanted and image gain of the trimmed code against IF offset, from one corner's record."""
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make records")
    trimmed, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = TRIMMED_LINE.match(text)
            if match:
                trimmed.append(int(match.group(1)))
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            values = []
        if len(values) != 6 or not all(map(math.isfinite, values)) or values[0] != int(values[0]):
            raise PlotError(f"{path}:{number}: cannot read '{text}'")
        rows.append(values)
    if len(trimmed) != 1:
        raise PlotError(f"{path} holds {len(trimmed)} '# trimmed code' lines where one was expected")
    code = trimmed[0]
    chosen = sorted(row[1:4] for row in rows if int(row[0]) == code)
    if len(chosen) < 2:
        raise PlotError(f"{path} has fewer than two points for the trimmed code {code}")
    return code, [row[0] / 1e6 for row in chosen], [row[1] for row in chosen], [row[2] for row in chosen]


def plot_image(records, corners, out):
    figure, axes = new_figure()
    for corner in corners:
        code, offset, wanted, image = ir_record(Path(records) / f"{corner}_ir_sweep.txt")
        axes.plot(offset, wanted, color=COLOURS[corner], label=f"{corner} wanted, code {code}")
        axes.plot(offset, image, color=COLOURS[corner], linestyle="--", label=f"{corner} image")
    axes.set_xlabel("IF offset (MHz)")
    axes.set_ylabel("I plus Q output power per EMF (dB)")
    axes.set_title("Wanted and image gain at the trimmed code, model")
    axes.legend(fontsize="x-small", ncol=2)
    save(figure, out / "image_rejection.png")


# PASSBAND
def plot_passband(runs, corners, out):
    """The whole baseband's and the first stage's wanted and image power at the picked code, from
    the trim search's tables, each normalised to its wanted power at 2 MHz."""
    figure, axes = new_figure()
    axes.axvspan(*[edge / 1e6 for edge in trim.RIPPLE_BAND_HZ], color="0.93", label="1.5 to 2.5 MHz")
    for corner in corners:
        folder = run_folder(runs, "trim", corner)
        _, code = trim_log(folder)
        for place, style, name in ((trim.OUTPUT, "-", "whole"), (trim.FIRST, ":", "first stage")):
            response = trim.read_response(folder, code, place)
            reference = trim.interpolate(response.frequency, response.wanted, trim.TARGET_HZ)
            mhz = [frequency / 1e6 for frequency in response.frequency]
            axes.plot(mhz, [10 * math.log10(power / reference) for power in response.wanted], color=COLOURS[corner],
                      linestyle=style, label=f"{corner} {name}, code {code}" if place == trim.OUTPUT or corner == "tt" else None)
            if place == trim.OUTPUT:
                axes.plot(mhz, [10 * math.log10(power / reference) for power in response.image], color=COLOURS[corner],
                          linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlim(0.5, 8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("Output power against the wanted channel at 2 MHz (dB)")
    axes.set_title("Wanted (solid) and image (dashed) response at the picked code, transistors")
    axes.legend(fontsize="x-small", ncol=2)
    save(figure, out / "passband.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders and model records")
    parser.add_argument("--runs", required=True, help="folder given to signoff sim --out")
    parser.add_argument("--records", required=True, help="folder of the model's CORNER_ir_sweep.txt records")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hayrick_front.limits.toml"), help="corner temperatures")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated subset of {','.join(PLOTS)}")
    options = parser.parse_args(arguments)

    chosen = [name for name in options.only.split(",") if name]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown:
        raise SystemExit(f"plots: unknown plot {', '.join(unknown)}")
    out = Path(options.out)
    if not out.is_dir():
        raise SystemExit(f"plots: {out} is not a folder")
    temperatures = corner_temperatures(options.limits)
    missing = [corner for corner in CORNERS if corner not in temperatures]
    if missing:
        raise SystemExit(f"plots: {options.limits} has no corner {', '.join(missing)}")

    try:
        if "s11" in chosen:
            plot_s11(options.runs, CORNERS, out)
        if "nf_if" in chosen:
            plot_nf(options.runs, CORNERS, temperatures, out)
        if "centre_code" in chosen:
            plot_centre(options.runs, CORNERS, out)
        if "image_rejection" in chosen:
            plot_image(options.records, CORNERS, out)
        if "passband" in chosen:
            plot_passband(options.runs, CORNERS, out)
    except (PlotError, spice.DataError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
