import math
import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class DataError(ValueError):
    pass


ERROR_LINE = re.compile(r"(?m)^(Error\b.*|.*simulation\(s\) aborted.*|.*Simulation interrupted.*|\w+\s*=\s*failed\b.*)$")
FIGURE_LINE = re.compile(r"(?m)^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through signoff or set it by hand")
    return Path(value)


def corner_kelvin():
    """The corner's temperature in K, from SIGNOFF_TEMP in C."""
    try:
        return float(os.environ.get("SIGNOFF_TEMP", "")) + 273.15
    except ValueError:
        raise SimulationError("SIGNOFF_TEMP is not a temperature in C") from None


def split_deck(template):
    """The template's circuit and the commands of its control block, without the title line and .end."""
    lines = [line for line in Path(template).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    text = "\n".join(lines)
    blocks = re.findall(r"(?ims)^\s*\.control\b(.*?)^\s*\.endc\b", text)
    if len(blocks) > 1:
        raise DataError(f"{template} holds more than one .control block")
    circuit = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*", "", text)
    return circuit, blocks[0].strip("\n") if blocks else ""


def write_deck(template, folder, commands=(), prelude=(), name=None, own_control=True):
    """The template with the corner's models and the cells under test.

    prelude runs in a control block of its own ahead of the template's, after any control blocks
    that the template's includes bring; commands follow the template's own control block, or
    replace it when own_control is false.
    """
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    title = Path(template).read_text().splitlines()[:1] or [""]
    circuit, control = split_deck(template)
    if not own_control:
        control = ""
    lines = [title[0], f'.include "{header}"', f'.include "{netlist}"', circuit]
    if prelude:
        lines += [".control", *prelude, ".endc"]
    if control or commands:
        lines += [".control", control, *commands, ".endc"]
    deck = Path(folder) / ((name or Path(template).stem) + "_run.sp")
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    return deck


def batched_prints(expressions, output, per_print):
    """print lines that append the expressions to output, per_print of them a line."""
    return [f"print {' '.join(expressions[start:start + per_print])} >> {output}"
            for start in range(0, len(expressions), per_print)]


def run(deck, folder):
    """Run ngspice in batch mode in folder and return its output. Any error line fails the run."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    errors = ERROR_LINE.findall(log)
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {first}")
    return log


HEADER = re.compile(r"\s*(\*.*|frequency(\s+[A-Za-z_][\w()#,.]*)*\s*)$")


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames.

    Blank lines, comments and the vector-name lines that start each appended sweep are skipped;
    every other line must hold exactly the expected number of finite values.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or HEADER.match(line):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if not values or not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: cannot read '{line.strip()}'")
        if len(values) != columns:
            raise DataError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
        rows.append(values)
    if not rows:
        raise DataError(f"{path} holds no data")
    return rows


def figures(log):
    """The "name = number" lines that a deck echoes, in order, each as the text it printed."""
    found = FIGURE_LINE.findall(log)
    for name, value in found:
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise DataError(f"figure {name} is not finite: {value}")
    return found
