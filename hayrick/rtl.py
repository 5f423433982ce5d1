import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / f"{name}.sv" for name in ("lnta", "mixer", "tia", "complex_load", "complex_biquad", "receiver", "receiver_bench")]
TOP = "receiver_bench"
BUILD = ROOT / "build" / "model"
SIMULATORS = ("icarus", "verilator")
MODES = ("figures", "ir_sweep", "two_tone", "image")
FIGURES = {"figures": ("code", "gain_db", "image_rejection_db", "first_image_rejection_db", "iip3_tone_dbm",
                       "iip3_oob_dbm", "nf_db"),
           "image": ("code", "image_rejection_db", "first_image_rejection_db")}
COLUMNS = {"ir_sweep": 6, "two_tone": 4}
POINTS = {"ir_sweep": 8 * 15, "two_tone": 11}
SKIPPED_POINT = "# no point"
AGREEMENT = 1e-6
VERILATOR_JOBS = 2

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|inf))$")
NAMED_LINE = re.compile(r"^[A-Za-z_]\w*\s*=")


class ModelError(RuntimeError):
    pass


def executable(folder, simulator):
    folder = Path(folder)
    if simulator == "icarus":
        return folder / "icarus" / f"{TOP}.vvp"
    if simulator == "verilator":
        return folder / "verilator" / TOP
    raise ModelError(f"unknown simulator {simulator}")


def build_command(folder, simulator):
    target = executable(folder, simulator)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        return ["iverilog", "-g2012", "-s", TOP, "-o", str(target), *sources]
    return ["verilator", "--binary", "--no-sched-zero-delay", "-j", str(VERILATOR_JOBS), "--top-module", TOP,
            "--Mdir", str(target.parent), "-o", TOP, *sources]


def is_current(target):
    return target.exists() and all(target.stat().st_mtime >= path.stat().st_mtime for path in SOURCES)


def build(folder, simulator, force=True):
    """Compile the model for one simulator into folder/icarus or folder/verilator."""
    target = executable(folder, simulator)
    if not force and is_current(target):
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(build_command(folder, simulator), capture_output=True, text=True)
    log = target.parent / "build.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"{simulator} build failed (exit {result.returncode}), see {log}:\n{tail(result.stdout + result.stderr)}")
    return target


def build_all(folder, force=True):
    return {simulator: build(folder, simulator, force) for simulator in SIMULATORS}


def tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(simulator, params, mode="figures", folder=BUILD):
    """Run the built model with a parameter file and mode; return its standard output."""
    if mode not in MODES:
        raise ModelError(f"unknown mode {mode}")
    params = Path(params)
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    target = executable(folder, simulator)
    if not target.exists():
        raise ModelError(f"{target} is not built")
    arguments = [f"+params={params.resolve()}", f"+mode={mode}"]
    if simulator == "icarus":
        command = ["vvp", "-N", str(target), *arguments]
    else:
        command = [str(target), *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{simulator} {mode} on {params.name} failed (exit {result.returncode}):\n"
                         f"{tail(result.stdout + result.stderr)}")
    return result.stdout


def parse_figures(text, expected=FIGURES["figures"]):
    """Figures printed as `name = value`. A garbled, repeated or missing figure raises."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("#") or not NAMED_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ModelError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ModelError(f"{name} is printed twice")
        figures[name] = float(value)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return figures


def parse_rows(text, mode):
    """Rows of a record. Every point is a row of the mode's columns or a comment saying why it is missing."""
    rows, skipped = [], 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(SKIPPED_POINT):
            skipped += 1
        if not line or line.startswith("#") or line.startswith("- "):
            continue
        try:
            row = tuple(float(field) for field in line.split())
        except ValueError:
            raise ModelError(f"garbled {mode} row: {line!r}") from None
        if len(row) != COLUMNS[mode] or not all(math.isfinite(value) for value in row):
            raise ModelError(f"garbled {mode} row: {line!r}")
        rows.append(row)
    if len(rows) + skipped != POINTS[mode]:
        raise ModelError(f"{mode} gives {len(rows)} rows and {skipped} missing points, not {POINTS[mode]}")
    return rows


def agree(first, second):
    if math.isinf(first) or math.isinf(second):
        return first == second
    return abs(first - second) <= AGREEMENT * max(abs(first), abs(second), 1e-300)


def compare(results):
    """Raise unless every figure or row entry agrees within AGREEMENT relative between simulators."""
    (name_a, a), (name_b, b) = results.items()
    if isinstance(a, dict):
        if a.keys() != b.keys():
            raise ModelError(f"{name_a} and {name_b} print different figures")
        pairs = [(key, a[key], b[key]) for key in a]
    else:
        if len(a) != len(b):
            raise ModelError(f"{name_a} prints {len(a)} rows and {name_b} {len(b)}")
        pairs = [(f"row {index + 1}", x, y) for index, (row_a, row_b) in enumerate(zip(a, b)) for x, y in zip(row_a, row_b)]
    for label, x, y in pairs:
        if not agree(x, y):
            raise ModelError(f"{label}: {name_a} gives {x!r} and {name_b} {y!r}")


def agreed_run(params, mode="figures", folder=BUILD):
    """Build when needed, run both simulators, check that they agree; return the parsed result and the text."""
    build_all(folder, force=False)
    texts = {simulator: run(simulator, params, mode, folder) for simulator in SIMULATORS}
    if mode in FIGURES:
        parsed = {simulator: parse_figures(text, FIGURES[mode]) for simulator, text in texts.items()}
    else:
        parsed = {simulator: parse_rows(text, mode) for simulator, text in texts.items()}
    compare(parsed)
    return parsed[SIMULATORS[0]], texts[SIMULATORS[0]]


def run_both(params, mode="figures", folder=BUILD):
    """Figures (or record rows) on which both simulators agree."""
    return agreed_run(params, mode, folder)[0]


def printable(text):
    """The model's own lines, without the simulators' closing messages."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("- ")) + "\n"


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in MODES:
        raise SystemExit(f"usage: python3 -m hayrick.rtl PARAMS {{{'|'.join(MODES)}}}")
    params, mode = arguments
    try:
        _, text = agreed_run(params, mode)
    except ModelError as error:
        raise SystemExit(f"rtl: {error}") from None
    sys.stdout.write(printable(text))


if __name__ == "__main__":
    main(sys.argv[1:])
