# ---------------------------------------------------------------------------
# montecarlo.py    untrimmed output yield drawn from the model
# ---------------------------------------------------------------------------
"""Yield of the untrimmed output within 1 % and 2 % of 1.2 V.

Each corner keeps its own systematic figures from the model bench at that
corner. The input offset and the divider ratio of a fixed-seed mismatch run of
the same bench at tt are taken as pairs, as deviations from the tt run without
mismatch, because the two correlate and their spread is skewed. The draws
resample those pairs with a normal kernel of their own covariance (a smoothed
bootstrap), so they keep the mean, covariance and most of the skew, and each
draw gives VOUT = (beta VOUT_sys + dVos) / (beta + dbeta) at each load.

The share of draws inside a band is a point estimate that rests on the shape
fitted to the samples. The yield is stated as the one-sided Clopper-Pearson
lower bound from the count of samples inside the band, which holds whatever
the shape.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import ModelError  # noqa: E402
from model import statistics  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_rclow", "ff_rchigh")
SAMPLES = 100_000
SEED    = 1
NOMINAL = 1.2                  # V
BANDS   = {"yield_1pct": 0.01, "yield_2pct": 0.02}

# VOUT - 1.2 V of the model, lowest, at 1 mA and highest over the load sweep
LOAD_FIGURES = ("model_vout_low_mv", "model_vout_1ma_mv", "model_vout_high_mv")


# ---------------------------------------------------------------------------
# Bench results
# ---------------------------------------------------------------------------

def read_figures(path, names):
    """The named figures of one model bench log, in which every line must be a figure."""
    return statistics.read_figures(path, names, every_line=True)


def corner_log(folder, corner):
    return Path(folder) / corner / "spec" / "model" / corner / "command.log"


def sample_logs(folder, corner="tt"):
    runs = Path(folder) / "spec" / "model"
    logs = sorted(runs.glob(f"{corner}_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise ModelError(f"{runs}: fewer than two mismatch samples")
    return logs


SAMPLE_FIGURES = ("offset_mv", "divider_ratio", "vout_transistors_1ma_mv", "model_vout_1ma_mv",
                  "error_mv", "model_vout_low_mv", "model_vout_high_mv")


def sample_table(logs):
    """One row of SAMPLE_FIGURES for each mismatch sample."""
    return np.array([[figures[name] for name in SAMPLE_FIGURES]
                     for figures in (read_figures(path, SAMPLE_FIGURES) for path in logs)])


def column(table, name):
    return table[:, SAMPLE_FIGURES.index(name)]


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def joint_deviations(pairs, count, rng):
    """count draws of the rows of pairs by a smoothed bootstrap.

    A draw is one row, picked at random, plus a normal kernel with the rows'
    covariance S times Silverman's factor h, pulled towards the mean so that
    the draws keep the rows' mean and S itself: a picked row spreads by
    (n - 1) S / n, so the pull is 1/sqrt((n - 1)/n + h^2).
    """
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or len(pairs) < 2:
        raise ModelError("a joint draw needs at least two samples")
    rows, width = pairs.shape
    mean = pairs.mean(axis=0)
    covariance = np.atleast_2d(np.cov(pairs, rowvar=False))
    factor = (4 / (rows * (width + 2))) ** (1 / (width + 4))
    picks = pairs[rng.integers(0, rows, count)]
    kernel = rng.multivariate_normal(np.zeros(width), covariance, count, method="svd")
    return mean + (picks - mean + factor * kernel) / math.sqrt((rows - 1) / rows + factor ** 2)


def outputs(ratio, errors_mv, offset_mv, ratio_deviation):
    """VOUT - 1.2 V (mV) of each deviation pair (rows) at each systematic load error (columns)."""
    errors = np.asarray(errors_mv, dtype=float) * 1e-3
    offset = np.atleast_1d(np.asarray(offset_mv, dtype=float)) * 1e-3
    drawn_ratio = ratio + np.atleast_1d(np.asarray(ratio_deviation, dtype=float))
    feedback = ratio * (NOMINAL + errors)
    vout = (feedback[None, :] + offset[:, None]) / drawn_ratio[:, None]
    return 1e3 * (vout - NOMINAL)


def count_within(errors_mv, band):
    """Count of rows whose output lies within band (a fraction of 1.2 V) at every load."""
    limit = 1e3 * band * NOMINAL
    return int(np.sum(np.all(np.abs(errors_mv) <= limit, axis=1)))


def within(errors_mv, band):
    """Share of rows whose output lies within band at every load."""
    return count_within(errors_mv, band) / len(errors_mv)


def corner_yield(figures, deviations, draws, rng):
    """Model draws and the mismatch samples themselves, moved to one corner's systematic figures."""
    loads = [figures[name] for name in LOAD_FIGURES]
    drawn = joint_deviations(deviations, draws, rng)
    errors = outputs(figures["divider_ratio"], loads, drawn[:, 0], drawn[:, 1])
    samples = outputs(figures["divider_ratio"], loads, deviations[:, 0], deviations[:, 1])
    at_1ma = errors[:, LOAD_FIGURES.index("model_vout_1ma_mv")]
    edges = np.arange(math.floor(at_1ma.min()), math.ceil(at_1ma.max()) + 0.25, 0.25)
    counts, edges = np.histogram(at_1ma, bins=edges)
    result = {"mean_mv": float(np.mean(at_1ma)), "sigma_mv": float(np.std(at_1ma)),
              "samples": len(samples),
              "density": {"centre_mv": (0.5 * (edges[:-1] + edges[1:])).tolist(),
                          "per_mv": (counts / (len(at_1ma) * 0.25)).tolist()}}
    for name, band in BANDS.items():
        good = count_within(samples, band)
        result[name] = within(errors, band)
        result[f"{name}_samples"] = good
        result[f"{name}_lower_bound"] = statistics.yield_lower_bound(good, len(samples))
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.montecarlo")
    parser.add_argument("--corners", required=True, help="folder holding one model bench run per corner")
    parser.add_argument("--mismatch", required=True, help="model bench run with mismatch samples at tt")
    parser.add_argument("--load", action="append", default=[],
                        help="load bench run with mismatch samples at tt, counted for the yield bound")
    parser.add_argument("--summary", required=True, help="JSON file to write")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)

    try:
        logs = sample_logs(arguments.mismatch)
        table = sample_table(logs)
        names = ("offset_mv", "divider_ratio", *LOAD_FIGURES)
        systematic = {corner: read_figures(corner_log(arguments.corners, corner), names)
                      for corner in CORNERS}
        typical = systematic["tt"]
        deviations = np.column_stack([column(table, "offset_mv") - typical["offset_mv"],
                                      column(table, "divider_ratio") - typical["divider_ratio"]])
        rng = np.random.default_rng(SEED)
        corners = {corner: corner_yield(figures, deviations, arguments.samples, rng)
                   for corner, figures in systematic.items()}
        transistors = {run: statistics.load_samples(run) for run in arguments.load}
    except ModelError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    offset, ratio = deviations[:, 0], deviations[:, 1]
    spread = np.std(offset) > 0 and np.std(ratio) > 0
    correlation = float(np.corrcoef(offset, ratio)[0, 1]) if spread else None
    print(f"Untrimmed output of the model, {arguments.samples} draws per corner, numpy seed {SEED}")
    print(f"Pairs of input offset and divider ratio from {len(logs)} mismatch samples of the model bench "
          f"at tt ({arguments.mismatch}), as deviations from the tt run without mismatch:")
    print(f"  input offset          mean {np.mean(offset):+.4f} mV, sigma {np.std(offset, ddof=1):.4f} mV")
    print(f"  divider ratio         mean {np.mean(ratio):+.3e}, sigma {np.std(ratio, ddof=1):.3e}")
    print(f"  correlation           {correlation:+.3f}" if spread else
          "  correlation           none, one of the two does not vary")
    print("Drawn jointly by a smoothed bootstrap about each corner's own systematic figures "
          f"({arguments.corners}).")
    print("A draw or sample is good if VOUT lies within the band at every load from 0.1 to 2 mA; "
          "mean and sigma are of VOUT - 1.2 V at 1 mA.")
    print(f"The bound is the one-sided Clopper-Pearson bound at {100 * statistics.CONFIDENCE:.0f} % "
          "confidence from the count of samples in the band, each moved to the corner.")
    print()
    print(f"{'corner':<12}{'mean_mv':>10}{'sigma_mv':>10}{'draws 1 %':>12}{'samples 1 %':>13}"
          f"{'at least':>10}{'draws 2 %':>12}{'samples 2 %':>13}{'at least':>10}")
    for corner, result in corners.items():
        count = result["samples"]
        print(f"{corner:<12}{result['mean_mv']:>10.4f}{result['sigma_mv']:>10.4f}"
              f"{100 * result['yield_1pct']:>11.3f}%{result['yield_1pct_samples']:>7} of {count:<3}"
              f"{100 * result['yield_1pct_lower_bound']:>9.2f}%"
              f"{100 * result['yield_2pct']:>11.3f}%{result['yield_2pct_samples']:>7} of {count:<3}"
              f"{100 * result['yield_2pct_lower_bound']:>9.2f}%")
    print()
    transistor = float(np.std(column(table, "vout_transistors_1ma_mv"), ddof=1))
    sample_model = float(np.std(column(table, "model_vout_1ma_mv"), ddof=1))
    largest_error = float(np.max(column(table, "error_mv")))
    print(f"Sigma of VOUT at tt, 1 mA, against the transistors in the same {len(logs)} samples:")
    print(f"  model, {arguments.samples} draws          {corners['tt']['sigma_mv']:.4f} mV")
    print(f"  model, each sample's blocks   {sample_model:.4f} mV")
    print(f"  transistors, load sweep       {transistor:.4f} mV")
    print(f"Largest model error over the load sweep in any sample: {largest_error:.4f} mV")

    load_runs = {}
    if transistors:
        print()
        print("Load bench samples at tt on transistors, counted over the load sweep:")
        pooled = np.vstack(list(transistors.values()))
        for name, values in [*transistors.items(), ("pooled", pooled)]:
            load_runs[name] = statistics.summary(values[:, 0], values[:, 1])
            statistics.report(name, load_runs[name])

    summary = {
        "command": arguments.command,
        "samples": arguments.samples,
        "mismatch_samples": len(logs),
        "correlation": correlation,
        "transistor_sigma_tt_mv": transistor,
        "corners": corners,
        "load_runs": load_runs,
    }
    path = Path(arguments.summary)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=2) + "\n")
    print(f"Written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
