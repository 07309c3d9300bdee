# ---------------------------------------------------------------------------
# statistics.py    spread and yield bounds of mismatch samples
# ---------------------------------------------------------------------------
"""Sigma with its chi-square interval, and yield bounds from sample counts.

A run folder of `signoff sim ... load --samples N --seed S` holds one folder
per sample under spec/load, whose run.log carries the bench's figures.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from model import ModelError, finite_number

CONFIDENCE = 0.95
NOMINAL_MV = 1200.0
BANDS      = {"within_1pct": 0.01, "within_2pct": 0.02}

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_figures(path, names, every_line=False):
    """The named figures of one bench log, as a dict in the order of names.

    Each named figure must appear and be a finite number. With every_line, as
    in a command bench's log of figures only, each line that is not blank must
    be a figure and a finite number; otherwise other lines, such as ngspice's
    notes, are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            if every_line and line.strip():
                raise ModelError(f"{path}:{number}: '{line}' is not a figure")
            continue
        name, text = match.groups()
        if not every_line and name not in names:
            continue
        found[name] = finite_number(text, f"{path}:{number}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def sample_folders(run, bench="load", corner="tt"):
    """Sample folders of one mismatch run, in sample order."""
    folders = sorted((Path(run) / "spec" / bench).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise ModelError(f"{run}: fewer than two {bench} samples at {corner}")
    return folders


def load_samples(run):
    """VOUT - 1.2 V at 1 mA and the largest |VOUT - 1.2 V| over the sweep (mV), one row a sample."""
    names = ["vout_1ma_mv", "vout_error_mv"]
    return np.array([list(read_figures(folder / "run.log", names).values())
                     for folder in sample_folders(run)])


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def sigma_interval(values, confidence=CONFIDENCE):
    """Sample sigma and its two-sided chi-square interval, for normal samples."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 2:
        raise ModelError("a sigma needs at least two samples")
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return sigma, low, high


def yield_lower_bound(good, count, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound on a yield of good out of count."""
    if not 0 <= good <= count or count < 1:
        raise ModelError(f"{good} good of {count} samples is not a count")
    if good == 0:
        return 0.0
    return float(stats.beta.ppf(1 - confidence, good, count - good + 1))


def summary(values_1ma, errors, confidence=CONFIDENCE):
    """Figures of one set of samples: spread at 1 mA and yield bounds over the sweep."""
    values_1ma = np.asarray(values_1ma, dtype=float)
    errors = np.asarray(errors, dtype=float)
    sigma, low, high = sigma_interval(values_1ma, confidence)
    result = {
        "samples":      len(values_1ma),
        "mean_mv":      float(np.mean(values_1ma)),
        "sigma_mv":     sigma,
        "sigma_low_mv": low,
        "sigma_high_mv": high,
        "skewness":     float(stats.skew(values_1ma, bias=False)),
        "lowest_mv":    float(values_1ma.min()),
        "highest_mv":   float(values_1ma.max()),
    }
    for name, band in BANDS.items():
        good = int(np.sum(errors <= band * NOMINAL_MV))
        result[name] = good
        result[f"{name}_lower_bound"] = yield_lower_bound(good, len(errors), confidence)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def report(name, result):
    print(f"{name}: {result['samples']} samples, mean {result['mean_mv']:.3f} mV, "
          f"sigma {result['sigma_mv']:.3f} mV ({100 * CONFIDENCE:.0f} % interval "
          f"{result['sigma_low_mv']:.3f} to {result['sigma_high_mv']:.3f} mV), "
          f"skewness {result['skewness']:.2f}, range {result['lowest_mv']:.3f} to {result['highest_mv']:.3f} mV")
    for band in BANDS:
        print(f"  {band}: {result[band]} of {result['samples']}, yield at least "
              f"{100 * result[band + '_lower_bound']:.2f} % at {100 * CONFIDENCE:.0f} % confidence")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.statistics")
    parser.add_argument("runs", nargs="+", help="folders of load bench mismatch runs")
    arguments = parser.parse_args(argv)

    try:
        sets = {run: load_samples(run) for run in arguments.runs}
    except ModelError as error:
        print(f"statistics: {error}", file=sys.stderr)
        return 1

    print("Output of the load bench at tt under mismatch: VOUT - 1.2 V at 1 mA, "
          "and the count of samples within each band at every load from 0.1 to 2 mA")
    for run, values in sets.items():
        report(run, summary(values[:, 0], values[:, 1]))
    if len(sets) > 1:
        pooled = np.vstack(list(sets.values()))
        report("pooled", summary(pooled[:, 0], pooled[:, 1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
