"""Running ngspice and reading what it writes."""

import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, expect=()):
    """Run a deck in batch mode; fail on a non-zero exit, an 'Error:' line or a missing output."""
    folder = Path(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)\s*:", line, re.IGNORECASE):
            raise SimulationError(f"{deck}: {line.strip()}")
    for name in expect:
        if not (folder / name).is_file():
            raise SimulationError(f"{deck}: wrote no {name}")
    return log


def figures(text):
    """The 'name = number' lines of a run's output, as a dict; a line whose number is garbled is no figure."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, then imaginary), so a name that
    appears twice in a row is read as one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: garbled row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not finite")

    # pair up complex columns
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns
