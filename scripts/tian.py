#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tian.py    loop gain figures from Tian's double injection
# ---------------------------------------------------------------------------
"""Return ratio of the regulator loop from the two AC runs of bench/loop.sp.

The method is that of Tian, Kanamaluru and Middlebrook, "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, 2001.
"""

import math
import os
import re
import sys
from pathlib import Path

# One BLAS thread is plenty for a few hundred points, and an idle pool of
# them costs more CPU time at start-up than the whole analysis.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

VOLTAGE_FILE = "tian_voltage.dat"
CURRENT_FILE = "tian_current.dat"
HEADER       = ["frequency", "v(gatedrv)", "v(gatedrv)", "i(vprobe)", "i(vprobe)"]

# wrdata writes every value as d.ddddddddde+XX, so a cut number shows up here
NUMBER = re.compile(r"^[-+]?\d\.\d+e[-+]\d{2,3}$")


class TianError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_run(path):
    """Frequency, v(gatedrv) and i(vprobe) of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TianError(f"{path}: file is missing")

    text = path.read_text()
    if not text.strip():
        raise TianError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise TianError(f"{path}: file is truncated (no final newline)")

    lines = text.rstrip("\n").split("\n")
    if lines[0].split() != HEADER:
        raise TianError(f"{path}: header is {lines[0].split()}, expected {HEADER}")
    if len(lines) < 3:
        raise TianError(f"{path}: fewer than two frequency points")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TianError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise TianError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TianError(f"{path}:{number}: '{field}' is not finite")
            if not NUMBER.match(field):
                raise TianError(f"{path}:{number}: '{field}' is garbled or cut short")
            values.append(value)
        rows.append(values)

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise TianError(f"{path}: frequencies are not positive and rising")

    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 3] + 1j * data[:, 4]
    return frequency, voltage, current


def load(folder):
    """Frequency and return ratio from the deck's two files in folder."""
    folder = Path(folder)
    frequency, vv, iv = read_run(folder / VOLTAGE_FILE)
    second_frequency, vi, ii = read_run(folder / CURRENT_FILE)

    same = len(frequency) == len(second_frequency) and np.allclose(frequency, second_frequency, rtol=1e-7, atol=0)
    if not same:
        raise TianError(f"{VOLTAGE_FILE} and {CURRENT_FILE} have different frequency grids")

    return frequency, return_ratio(vv, iv, vi, ii)


# ---------------------------------------------------------------------------
# Return ratio
# ---------------------------------------------------------------------------

def return_ratio(vv, iv, vi, ii):
    """Tian's T from run 1 (vv, iv: voltage injection) and run 2 (vi, ii)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        d = 2 * (iv * vi - vv * ii) + vv + ii
        t = -1 / (1 - 1 / d)
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise TianError("return ratio is not finite at some frequency")
    return t


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def _zero(x0, x1, y0, y1):
    """x where the straight line through (x0, y0) and (x1, y1) reaches 0."""
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def analyse(frequency, t):
    """Figures of the return ratio t sampled at frequency, as a dict."""
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(t):
        raise TianError("need at least two points of frequency and return ratio")

    log_f = np.log10(frequency)
    log_mag = np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))

    # A reversed probe or a loop with positive feedback at DC would put the
    # phase near 180 and every margin 180 degrees off, so stop instead.
    if abs(phase[0]) >= 90:
        raise TianError(f"phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, not near 0, "
                        "so the loop is not negative feedback at DC")

    above = log_mag > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    falling = [k for k in edges if above[k]]
    if not falling:
        raise TianError("|T| never crosses 1 going down")
    if above[-1]:
        raise TianError(f"|T| is still above 1 at {frequency[-1]:g} Hz")

    # last unity crossing going down
    k = falling[-1]
    log_fc = _zero(log_f[k], log_f[k + 1], log_mag[k], log_mag[k + 1])
    phase_c = np.interp(log_fc, log_f[k:k + 2], phase[k:k + 2])

    figures = {
        "phase_margin_deg":              180 + phase_c,
        "crossover_hz":                  10 ** log_fc,
        "dc_loop_gain_db":               20 * log_mag[0],
        "min_phase_below_crossover_deg": np.min(180 + phase[(log_f < log_fc) & above]),
    }

    # gain margin at the first pass of -180 deg above the crossover; a loop
    # whose phase never passes it in the sweep gets no gain margin figure
    x = np.concatenate(([log_fc], log_f[k + 1:]))
    y = np.concatenate(([phase_c], phase[k + 1:])) + 180
    m = np.concatenate(([0.0], log_mag[k + 1:]))
    passes = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if len(passes):
        j = passes[0]
        log_f180 = _zero(x[j], x[j + 1], y[j], y[j + 1])
        figures["gain_margin_db"] = -20 * np.interp(log_f180, x[j:j + 2], m[j:j + 2])

    figures["crossings"] = len(edges)
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) > 2:
        print("usage: tian.py [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tian: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = analyse(*load(folder))
    except TianError as error:
        print(f"tian: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "crossings":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
