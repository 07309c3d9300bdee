#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py    datasheet curves from the regulator's benches
# ---------------------------------------------------------------------------
"""Run the benches of signoff/nevis_rail.toml one after the other and draw
their curves as small PNG files under doc/img.

    python3 scripts/plot_curves.py [--summary FILE] [--jobs N] [PLOT ...]
"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("MPLBACKEND", "Agg")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import tian  # noqa: E402
from model import ModelError  # noqa: E402
from model.spice import read_columns  # noqa: E402

CONFIG     = "signoff/nevis_rail.toml"
CORE_GDS   = "build/ea_core.gds"
RUNS       = Path("build/curves")
IMAGES     = Path("doc/img")
SUMMARY    = "build/yield/summary.json"
CORNERS    = ["tt", "ss_cold", "ff_hot", "ss_rclow", "ff_rchigh"]
COLOURS    = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728",
              "ss_rclow": "#9467bd", "ff_rchigh": "#ff7f0e"}
SAMPLES    = 30
WIDTH      = 6.0
HEIGHT     = 4.0
DPI        = 100
MAX_BYTES  = 150_000
SOURCE     = "extracted core"

PLOTS = ["loop", "psrr", "load", "line", "wakeup", "loadstep", "noise", "histogram"]

FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*$")
HEADLINE = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C")


class CurveError(Exception):
    pass


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

class Run:
    """One signoff sim call: its command and the run folders it left."""

    def __init__(self, bench, corner, at, samples, jobs):
        self.bench = bench
        self.corner = corner
        self.out = RUNS / bench / (f"{corner}_samples" if samples else corner)
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
                        "--samples", str(samples), "-j", str(jobs), "--out", str(self.out)]
        for name, value in at.items():
            self.command += ["--at", f"{name}={value}"]
        self.figures = {}
        self.text = " ".join(self.command)

    def start(self):
        print(f"$ {self.text}", flush=True)
        try:
            result = subprocess.run(self.command, capture_output=True, text=True)
        except OSError as error:
            raise CurveError(f"cannot start {self.text}: {error}") from None
        sys.stdout.write(result.stdout)
        sys.stdout.flush()
        lines = result.stdout.splitlines()

        failed = []
        prefix = f"{self.bench} "
        for line in lines:
            if not line.startswith(prefix) or ": " not in line:
                continue
            label, rest = line[len(prefix):].split(": ", 1)
            if label.endswith(" mismatch"):
                continue
            if FIGURES.match(rest):
                self.figures[label] = dict(pair.split("=", 1) for pair in rest.split(", "))
            else:
                failed.append(line)

        # A missed row exits 1 with every run complete; anything else is a failure.
        unmeasured = [line for line in lines if line.startswith("row ") and "not measured" in line]
        missed_only = result.returncode == 1 and any(line.startswith("row ") and ", missed" in line
                                                     for line in lines)
        if failed or unmeasured or (result.returncode != 0 and not missed_only):
            detail = "\n".join(failed + unmeasured + result.stderr.strip().splitlines()[-10:])
            raise CurveError(f"run failed (exit {result.returncode}): {self.text}\n{detail}")
        if not self.figures:
            raise CurveError(f"run printed no figures: {self.text}")
        return self

    def folder(self, **at):
        """Run folder of the run at this corner with exactly the parameters at."""
        wanted = " ".join([self.corner] + [f"{name}={value}" for name, value in sorted(at.items())])
        for label in self.figures:
            words = label.split(" ")
            if words[0] == self.corner and " ".join([words[0]] + sorted(words[1:])) == wanted:
                path = self.out / "spec" / self.bench / label.replace(" ", "_").replace("=", "_")
                if not path.is_dir():
                    raise CurveError(f"{path}: run folder is missing")
                return path, self.figures[label]
        raise CurveError(f"{self.text}: no run at {wanted} among {sorted(self.figures)}")


def simulate(bench, corner, at=None, samples=0, jobs=1):
    return Run(bench, corner, at or {}, samples, jobs).start()


def conditions(folder):
    """Process, supply and temperature from the headline of the run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CurveError(f"{deck}: file is missing")
    with deck.open() as stream:
        match = HEADLINE.match(stream.readline())
    if not match:
        raise CurveError(f"{deck}: first line does not name process, supply and temperature")
    return f"{match.group(2)} V, {match.group(3)} C"


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_table(path, header):
    """Columns of a wrdata file whose header must read exactly header, the first rising."""
    try:
        data = read_columns(path, header)
    except ModelError as error:
        raise CurveError(str(error)) from None
    if np.any(np.diff(data[0]) <= 0):
        raise CurveError(f"{path}: first column does not rise")
    return data


def figure_value(figures, name, where):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise CurveError(f"{where}: figure {name} was not printed as a number") from None


def sample_values(run, name):
    """One printed figure of every mismatch sample, from the samples' logs."""
    values = []
    for sample in range(1, SAMPLES + 1):
        log = run.out / "spec" / run.bench / f"{run.corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise CurveError(f"{log}: file is missing")
        found = re.findall(rf"^{name} = (\S+)$", log.read_text(), flags=re.M)
        if len(found) != 1:
            raise CurveError(f"{log}: {name} is printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CurveError(f"{log}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise CurveError(f"{log}: {name} is not finite")
        values.append(value)
    return np.array(values)


def read_summary(path):
    """Predicted mean and sigma at tt, and the command that made them."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: file is missing; the output error histogram needs the model's "
                         "predicted distribution, which make yield writes there")
    try:
        summary = json.loads(path.read_text())
        typical = summary["corners"]["tt"]
        mean = float(typical["mean_mv"])
        sigma = float(typical["sigma_mv"])
        centre = np.array(typical["density"]["centre_mv"], dtype=float)
        density = np.array(typical["density"]["per_mv"], dtype=float)
        command = summary["command"]
        count = int(summary["samples"])
    except (ValueError, KeyError, TypeError) as error:
        raise CurveError(f"{path}: cannot be read as a yield summary ({error!r})") from None
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0 and isinstance(command, str)):
        raise CurveError(f"{path}: corners.tt needs a finite mean_mv, a positive sigma_mv and a command")
    if len(centre) < 2 or len(centre) != len(density) or not np.all(np.isfinite(density)):
        raise CurveError(f"{path}: corners.tt.density needs equal lists of bin centres and densities")
    return {"mean": mean, "sigma": sigma, "centre": centre, "density": density,
            "command": command, "count": count, "path": str(path)}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def footnote_for(runs, where):
    """Command of a set of runs that differ only in corner, with the source."""
    date = datetime.date.today().isoformat()
    if len(runs) == 1:
        return f"{runs[0].text}\n{where}, {SOURCE}, {date}"
    corner = runs[0].corner
    text = runs[0].text.replace(f" --corner {corner} ", " --corner C ").replace(f"/{corner}", "/C")
    return f"{text}\nC = {', '.join(run.corner for run in runs)}; {where}, {SOURCE}, {date}"


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="#d0d0d0", linewidth=0.6)
        axis.grid(True, which="minor", color="#ececec", linewidth=0.4)
        axis.tick_params(labelsize=8)
    return figure, list(axes[:, 0])


def finish(figure, title, footnote, name):
    figure.suptitle(title, fontsize=10)
    footnote = "\n".join(textwrap.fill(line, width=100, break_on_hyphens=False, subsequent_indent="  ")
                         for line in footnote.split("\n"))
    lines = footnote.count("\n") + 1
    figure.text(0.01, 0.01, footnote, fontsize=5.5, color="#555555", ha="left", va="bottom",
                family="monospace")
    figure.tight_layout(rect=(0, 0.025 + 0.025 * lines, 1, 1), h_pad=0.4)
    path = IMAGES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise CurveError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)", flush=True)


def legend(axis, **options):
    axis.legend(fontsize=7, framealpha=0.9, **options)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def plot_loop(jobs):
    loads = {"100u": "0.1 mA", "2m": "2 mA"}
    runs = [simulate("loop", corner, {"iload": ",".join(loads)}, jobs=jobs) for corner in ("tt", "ff_hot")]

    figure, (magnitude, phase) = new_figure(2)
    for run in runs:
        for iload, text in loads.items():
            folder, figures = run.folder(iload=iload)
            try:
                frequency, t = tian.load(folder)
            except tian.TianError as error:
                raise CurveError(f"{folder}: {error}") from None
            margin = figure_value(figures, "phase_margin_deg", folder)
            style = "-" if iload == "2m" else "--"
            label = f"{run.corner}, {text}, phase margin {margin:.1f} deg"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(t)), style, color=COLOURS[run.corner],
                               linewidth=1.1, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(t))), style, color=COLOURS[run.corner],
                           linewidth=1.1)

    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    phase.set_xlim(1, 1e9)
    phase.set_ylim(-270, 30)
    phase.set_yticks([-270, -180, -90, 0])
    legend(magnitude, loc="lower left")
    finish(figure, "Loop gain, Tian's return ratio at the pass gate",
           footnote_for(runs, "VIN at the corner"), "loop_gain.png")


def plot_psrr(jobs):
    runs = [simulate("psrr", corner, {"iload": "2m", "vdd": "1.62"}, jobs=jobs) for corner in ("tt", "ff_rchigh")]

    figure, (axis,) = new_figure()
    for run in runs:
        folder, figures = run.folder(iload="2m", vdd="1.62")
        frequency, real, imaginary = read_table(folder / "psrr_curve.dat", ["frequency", "v(VOUT)", "v(VOUT)"])
        at_1k = figure_value(figures, "psrr_1k_db", folder)
        axis.semilogx(frequency, 20 * np.log10(np.hypot(real, imaginary)), color=COLOURS[run.corner],
                      linewidth=1.1, label=f"{run.corner}, 2 mA, VIN 1.62 V ({at_1k:.1f} dB at 1 kHz)")

    axis.set_xlim(10, 1e8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR, VOUT / VIN (dB)", fontsize=8)
    legend(axis, loc="upper left")
    finish(figure, "Supply rejection", footnote_for(runs, "VIN 1.62 V"), "psrr.png")


def plot_load(jobs):
    runs = [simulate("load", corner, jobs=jobs) for corner in CORNERS]

    figure, (axis,) = new_figure()
    for run in runs:
        folder, _ = run.folder()
        load, vout = read_table(folder / "load_curve.dat", ["i-sweep", "v(VOUT)"])
        axis.plot(1e3 * load, vout, color=COLOURS[run.corner], linewidth=1.2,
                  label=f"{run.corner} ({conditions(folder)})")

    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_xlim(0, 2)
    axis.set_xlabel("load current (mA)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    legend(axis, loc="best")
    finish(figure, "Load regulation, 0.1 to 2 mA", footnote_for(runs, "VIN at the corner"),
           "load_regulation.png")


def plot_line(jobs):
    runs = [simulate("line", corner, {"iload": "1m"}, jobs=jobs) for corner in CORNERS]

    figure, (axis,) = new_figure()
    for run in runs:
        folder, _ = run.folder(iload="1m")
        vin, vout = read_table(folder / "line_curve.dat", ["v-sweep", "v(VOUT)"])
        axis.plot(vin, vout, color=COLOURS[run.corner], linewidth=1.2, label=f"{run.corner}, 1 mA")

    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_xlim(1.62, 1.98)
    axis.set_xlabel("VIN (V)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    legend(axis, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=5, columnspacing=1.0)
    finish(figure, "Line regulation, 1 mA", footnote_for(runs, "VIN swept"), "line_regulation.png")


def plot_wakeup(jobs):
    runs = [simulate("wakeup", corner, {"iload": "1m"}, jobs=jobs) for corner in CORNERS]

    figure, (axis,) = new_figure()
    for run in runs:
        folder, figures = run.folder(iload="1m")
        time, vout, enable = read_table(folder / "wakeup_curve.dat", ["time", "v(VOUT)", "v(EN)"])
        settle = figure_value(figures, "settle_us", folder)
        colour = COLOURS[run.corner]
        axis.plot(1e6 * time, enable, ":", color=colour, linewidth=0.9)
        axis.plot(1e6 * time, vout, color=colour, linewidth=1.2,
                  label=f"{run.corner}, 1 mA, {conditions(folder)}, settles in {settle:.2f} us")

    axis.plot([], [], ":", color="grey", label="EN (dotted)")
    axis.set_xlim(0, 20)
    axis.set_ylim(-0.05, 2.1)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("VOUT, EN (V)", fontsize=8)
    legend(axis, loc="lower right")
    finish(figure, "Wake-up from EN, 1 mA resistive load", footnote_for(runs, "VIN at the corner"),
           "wakeup.png")


def plot_loadstep(jobs):
    edges = {"10u": "10 us edges", "1u": "1 us edges"}
    runs = [simulate("loadstep", corner, {"tedge": ",".join(edges)}, jobs=jobs) for corner in ("tt", "ff_hot")]

    figure, axes = new_figure(2)
    for axis, (tedge, text) in zip(axes, edges.items()):
        for run in runs:
            folder, figures = run.folder(tedge=tedge)
            time, vout = read_table(folder / "loadstep_curve.dat", ["time", "v(VOUT)"])
            style = "-" if run.corner == "tt" else "--"
            axis.plot(1e6 * time, vout, style, color=COLOURS[run.corner], linewidth=1.0,
                      label=f"{run.corner}, 0.1 to 2 mA and back, {text}")
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.set_ylabel("VOUT (V)", fontsize=8)
        legend(axis, loc="lower right")
    axes[-1].set_xlim(0, 100)
    axes[-1].set_xlabel("time (us), load rises at 20 us and falls at 60 us", fontsize=8)
    finish(figure, "Load steps between 0.1 and 2 mA", footnote_for(runs, "VIN at the corner"),
           "load_step.png")


def plot_noise(jobs):
    run = simulate("noise", "tt", {"iload": "1m"}, jobs=jobs)

    figure, (axis,) = new_figure()
    folder, figures = run.folder(iload="1m")
    frequency, density = read_table(folder / "noise_curve.dat", ["frequency", "onoise_spectrum"])
    total = figure_value(figures, "vnoise_uvrms", folder)
    axis.loglog(frequency, 1e9 * density, color=COLOURS["tt"], linewidth=1.2,
                label=f"tt, 1 mA, {total:.1f} uVrms from 100 Hz to 100 kHz")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel(r"output noise (nV/$\sqrt{\mathrm{Hz}}$)", fontsize=8)
    plain = ticker.FuncFormatter(lambda value, _: f"{value:g}")
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    axis.tick_params(axis="y", which="minor", labelsize=7)
    legend(axis, loc="upper right")
    finish(figure, "Output noise density, reference excluded", footnote_for([run], "VIN 1.8 V"),
           "noise.png")


def plot_histogram(jobs, summary):
    mean, sigma = summary["mean"], summary["sigma"]
    run = simulate("load", "tt", samples=SAMPLES, jobs=jobs)
    values = sample_values(run, "vout_1ma_mv")

    low = min(values.min(), summary["centre"][0])
    high = max(values.max(), summary["centre"][-1])
    edges = np.arange(math.floor(low), math.ceil(high) + 1.0, 1.0)

    figure, (axis,) = new_figure()
    counts, _, _ = axis.hist(values, bins=edges, color="#9ecae1", edgecolor="#3182bd", linewidth=0.8,
              label=f"{SAMPLES} samples at tt, 1 mA: mean {values.mean():.2f} mV, "
                    f"sigma {values.std(ddof=1):.2f} mV")
    # the model's draws are a smoothed bootstrap of the samples, not a normal
    x, density = summary["centre"], summary["density"]
    axis.plot(x, SAMPLES * density, color="#d62728", linewidth=1.3,
              label=f"model prediction: mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axis.set_xlim(edges[0], edges[-1])
    axis.set_ylim(0, 1.4 * max(counts.max(), SAMPLES * density.max()))
    axis.set_xlabel("VOUT - 1.2 V at 1 mA (mV)", fontsize=8)
    axis.set_ylabel("samples per 1 mV bin", fontsize=8)
    legend(axis, loc="upper left")
    footnote = (f"{footnote_for([run], 'mismatch, VIN 1.8 V')}\n"
                f"prediction: {summary['command']} ({summary['count']} samples, model, {summary['path']})")
    finish(figure, "Output error under mismatch, tt", footnote, "output_error_histogram.png")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves of nevis-rail from its benches.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"one of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--summary", default=SUMMARY, help=f"yield summary (default {SUMMARY})")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim call (default 2)")
    options = parser.parse_args(argv[1:])
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    plots = [name for name in PLOTS if name in options.plots or not options.plots]

    os.chdir(ROOT)
    drawers = {"loop": plot_loop, "psrr": plot_psrr, "load": plot_load, "line": plot_line,
               "wakeup": plot_wakeup, "loadstep": plot_loadstep, "noise": plot_noise}
    try:
        if not Path(CORE_GDS).is_file():
            raise CurveError(f"{CORE_GDS}: file is missing; run make layout first")

        # The summary is read before any run, so a missing one stops the script at once.
        summary = read_summary(options.summary) if "histogram" in plots else None

        IMAGES.mkdir(parents=True, exist_ok=True)
        for name in plots:
            if name == "histogram":
                plot_histogram(options.jobs, summary)
            else:
                drawers[name](options.jobs)
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
