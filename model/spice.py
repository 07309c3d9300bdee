# ---------------------------------------------------------------------------
# spice.py    ngspice runs and their wrdata tables
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np

from model import ModelError, finite_number

# the settings of the project's deck benches
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice reports a failed command or analysis on a line of its own
ERROR_LINE = re.compile(r"^\s*(Fatal error|Error|doAnalyses:)|simulation\(s\) aborted")


def prepare(folder):
    """Writes the ngspice start-up file into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def run(folder, name, text):
    """Writes deck name.sp in folder, runs it in batch and returns its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()

    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        shown = errors[:3] or lines[-3:]
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}: " + " | ".join(shown))
    return lines


def read_table(path, header):
    """Columns of one wrdata file, as a dict by name, after checking every field.

    header holds the scale and each vector, as wr_vecnames writes them.
    """
    data = read_columns(path, header)
    return {name: data[k] for k, name in enumerate(header)}


def read_columns(path, header):
    """Columns of one wrdata file, in the order of header, after checking every field."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file is missing")
    text = path.read_text()
    if not text.strip():
        raise ModelError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: file is truncated (no final newline)")

    lines = text.rstrip("\n").split("\n")
    names = lines[0].split()
    if names != list(header):
        raise ModelError(f"{path}: header is {names}, expected {list(header)}")
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        rows.append([finite_number(field, f"{path}:{number}") for field in fields])

    return np.array(rows).T
