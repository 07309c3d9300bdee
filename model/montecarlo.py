# ---------------------------------------------------------------------------
# montecarlo.py    untrimmed output yield drawn from the model
# ---------------------------------------------------------------------------
"""Yield of the untrimmed output within 1 % and 2 % of 1.2 V.

Each corner keeps its own systematic figures from the model bench at that
corner. About them, the input offset and the divider ratio are drawn with the
spreads of a fixed-seed mismatch run of the same bench at tt, so every draw
gives VOUT = (beta VOUT_sys + dVos) / (beta + dbeta) at each load.
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import ModelError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_rclow", "ff_rchigh")
SAMPLES = 100_000
SEED    = 1
NOMINAL = 1.2                  # V
BANDS   = {"yield_1pct": 0.01, "yield_2pct": 0.02}

# VOUT - 1.2 V of the model, lowest, at 1 mA and highest over the load sweep
LOAD_FIGURES = ("model_vout_low_mv", "model_vout_1ma_mv", "model_vout_high_mv")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ---------------------------------------------------------------------------
# Bench results
# ---------------------------------------------------------------------------

def read_figures(path, names):
    """The named figures of one model bench log, in which every line must be a figure."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file is missing")

    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ModelError(f"{path}:{number}: '{line}' is not a figure")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: '{match.group(2)}' is not finite")
        figures[match.group(1)] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def corner_log(folder, corner):
    return Path(folder) / corner / "spec" / "model" / corner / "command.log"


def sample_logs(folder, corner="tt"):
    runs = Path(folder) / "spec" / "model"
    logs = sorted(runs.glob(f"{corner}_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise ModelError(f"{runs}: fewer than two mismatch samples")
    return logs


def spreads(logs):
    """Sample sigmas of the mismatch run's figures, and its largest model error (mV)."""
    names = ("offset_mv", "divider_ratio", "vout_transistors_1ma_mv", "model_vout_1ma_mv", "error_mv")
    values = np.array([[figures[name] for name in names]
                       for figures in (read_figures(path, names) for path in logs)])
    result = dict(zip(names, np.std(values, axis=0, ddof=1)))
    result["error_mv"] = float(np.max(values[:, names.index("error_mv")]))
    return result


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def draw_outputs(ratio, errors_mv, sigma_offset_mv, sigma_ratio, samples, rng):
    """VOUT - 1.2 V (mV) of each draw (rows) at each systematic load error (columns)."""
    errors = np.asarray(errors_mv, dtype=float) * 1e-3
    offset = rng.normal(0.0, sigma_offset_mv * 1e-3, samples)
    drawn_ratio = ratio + rng.normal(0.0, sigma_ratio, samples)
    feedback = ratio * (NOMINAL + errors)
    vout = (feedback[None, :] + offset[:, None]) / drawn_ratio[:, None]
    return 1e3 * (vout - NOMINAL)


def within(errors_mv, band):
    """Share of draws whose output lies within band (a fraction of 1.2 V) at every load."""
    limit = 1e3 * band * NOMINAL
    return float(np.mean(np.all(np.abs(errors_mv) <= limit, axis=1)))


def corner_yield(figures, spread, samples, rng):
    errors = draw_outputs(figures["divider_ratio"], [figures[name] for name in LOAD_FIGURES],
                          spread["offset_mv"], spread["divider_ratio"], samples, rng)
    at_1ma = errors[:, LOAD_FIGURES.index("model_vout_1ma_mv")]
    result = {"mean_mv": float(np.mean(at_1ma)), "sigma_mv": float(np.std(at_1ma))}
    for name, band in BANDS.items():
        result[name] = within(errors, band)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.montecarlo")
    parser.add_argument("--corners", required=True, help="folder holding one model bench run per corner")
    parser.add_argument("--mismatch", required=True, help="model bench run with mismatch samples at tt")
    parser.add_argument("--summary", required=True, help="JSON file to write")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)

    try:
        logs = sample_logs(arguments.mismatch)
        spread = spreads(logs)
        names = ("divider_ratio", *LOAD_FIGURES)
        rng = np.random.default_rng(SEED)
        corners = {corner: corner_yield(read_figures(corner_log(arguments.corners, corner), names),
                                        spread, arguments.samples, rng)
                   for corner in CORNERS}
    except ModelError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    print(f"Untrimmed output of the model, {arguments.samples} draws per corner, numpy seed {SEED}")
    print(f"Spreads from {len(logs)} mismatch samples of the model bench at tt ({arguments.mismatch}), "
          "used at every corner:")
    print(f"  input offset sigma    {spread['offset_mv']:.4f} mV")
    print(f"  divider ratio sigma   {spread['divider_ratio']:.3e}")
    print("Both are drawn as independent normal deviations about each corner's own systematic values.")
    print("Each corner's own systematic offset, ratio and load error from its model bench run "
          f"({arguments.corners}).")
    print("A draw yields if VOUT lies within the band at every load from 0.1 to 2 mA; "
          "mean and sigma are of VOUT - 1.2 V at 1 mA.")
    print()
    print(f"{'corner':<12}{'mean_mv':>10}{'sigma_mv':>10}{'within 1 %':>12}{'within 2 %':>12}")
    for corner, result in corners.items():
        print(f"{corner:<12}{result['mean_mv']:>10.4f}{result['sigma_mv']:>10.4f}"
              f"{100 * result['yield_1pct']:>11.3f}%{100 * result['yield_2pct']:>11.3f}%")
    print()
    transistor = spread["vout_transistors_1ma_mv"]
    print(f"Sigma of VOUT at tt, 1 mA, against the transistors in the same {len(logs)} samples:")
    print(f"  model, {arguments.samples} draws          {corners['tt']['sigma_mv']:.4f} mV")
    print(f"  model, each sample's blocks   {spread['model_vout_1ma_mv']:.4f} mV")
    print(f"  transistors, load sweep       {transistor:.4f} mV")
    print(f"Largest model error over the load sweep in any sample: {spread['error_mv']:.4f} mV")

    summary = {
        "command": arguments.command,
        "samples": arguments.samples,
        "transistor_sigma_tt_mv": float(transistor),
        "corners": corners,
    }
    path = Path(arguments.summary)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=2) + "\n")
    print(f"Written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
