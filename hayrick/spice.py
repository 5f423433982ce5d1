import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class DataError(ValueError):
    pass


ERROR_LINE = re.compile(r"(?m)^(Error\b.*|.*simulation\(s\) aborted.*|.*Simulation interrupted.*)$")


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through signoff or set it by hand")
    return Path(value)


def deck_body(template):
    """The template without its title line, control blocks and .end, so it can sit inside a larger deck."""
    lines = Path(template).read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() not in (".end",))
    if re.search(r"(?im)^\s*\.control\b", text):
        raise DataError(f"{template} holds a .control block; the search writes its own")
    return text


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


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames. Header lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not re.match(r"[-+.\d]", words[0]):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != columns:
            raise DataError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
        rows.append(values)
    if not rows:
        raise DataError(f"{path} holds no data")
    return rows
