# ---------------------------------------------------------------------------
# test_tian.py    known-answer and failure tests of scripts/tian.py
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "tian.py"
LINEAR = ROOT / "tests" / "cases" / "tian_linear.sp"

spec = importlib.util.spec_from_file_location("tian", SCRIPT)
tian = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tian)

# 40 points a decade from 1 Hz to 1 GHz, as bench/loop.sp sweeps
FREQUENCY = 10 ** (np.arange(0, 9 * 40 + 1) / 40)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def two_pole(frequency, a0, f1, f2):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_answer(a0, f1, f2):
    """Unity crossover and phase margin of a0 / ((1 + jf/f1)(1 + jf/f2))."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    return fc, margin


def probe_runs(frequency, t):
    """v(gatedrv) and i(vprobe) of both runs for a network whose return ratio is t.

    The break has a driver admittance y11 on GATEDRV and a load admittance y22
    on GATE, equal so that neither injection alone reads t. Signs follow the
    probe of bench/loop.sp: vprobe from GATEDRV (plus) to GATE, iprobe into
    GATEDRV, and i(vprobe) flowing from GATEDRV through the source to GATE.
    """
    s = 2j * np.pi * frequency
    y11 = 1 / 20e3 + s * 6e-12
    y22 = 1 / 20e3 + s * 6e-12
    y12 = t * (y11 + y22)

    # v(gatedrv) - v(gate) = vs, y22 v(gate) = i(vprobe), and the current into
    # GATEDRV from iprobe leaves through y11, y12 and vprobe
    runs = []
    for vs, current in ((1, 0), (0, 1)):
        gate = (current - y11 * vs) / (y11 + y12 + y22)
        runs.append((gate + vs, y22 * gate))
    return runs


def write_run(path, frequency, voltage, current):
    """One file as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" frequency       v(gatedrv)      v(gatedrv)      i(vprobe)       i(vprobe)      "]
    for row in zip(frequency, voltage.real, voltage.imag, current.real, current.imag):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_case(folder, frequency, t):
    (vv, iv), (vi, ii) = probe_runs(frequency, t)
    write_run(folder / tian.VOLTAGE_FILE, frequency, vv, iv)
    write_run(folder / tian.CURRENT_FILE, frequency, vi, ii)
    return folder


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, timeout=60)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# Known answer, two poles
# ---------------------------------------------------------------------------

A0, F1, F2 = 1000.0, 1e3, 1e6


@pytest.fixture
def two_pole_folder(tmp_path):
    return write_case(tmp_path, FREQUENCY, two_pole(FREQUENCY, A0, F1, F2))


def check_two_pole(result, a0, f1, f2):
    """Checks the printed margin, crossover and DC gain of a two-pole loop."""
    fc, margin = two_pole_answer(a0, f1, f2)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_hz"] == pytest.approx(fc, rel=1e-3)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    return fc, figures


def test_two_pole_known_answer(two_pole_folder):
    fc, figures = check_two_pole(run_script(two_pole_folder), A0, F1, F2)
    assert figures["crossings"] == 1

    # phase falls steadily, so the lowest point is the last sample below fc
    below = FREQUENCY[FREQUENCY < fc][-1]
    lowest = 180 - math.degrees(math.atan(below / F1) + math.atan(below / F2))
    assert figures["min_phase_below_crossover_deg"] == pytest.approx(lowest, abs=0.05)

    # two poles never reach -180 deg
    assert "gain_margin_db" not in figures


def test_reads_signoff_dir(two_pole_folder):
    env = dict(os.environ, SIGNOFF_DIR=str(two_pole_folder))
    result = run_script(env=env)
    assert result.returncode == 0, result.stderr
    assert "phase_margin_deg = " in result.stdout


def test_single_injection_is_not_enough(two_pole_folder):
    # voltage injection alone reads -v(gatedrv)/v(gate), about 2 T here
    frequency, vv, iv = tian.read_run(two_pole_folder / tian.VOLTAGE_FILE)
    naive = -vv / (vv - 1)
    t = tian.return_ratio(vv, iv, *tian.read_run(two_pole_folder / tian.CURRENT_FILE)[1:])
    assert abs(naive[0]) == pytest.approx(2 * abs(t[0]), rel=0.01)
    assert np.allclose(t, two_pole(frequency, A0, F1, F2), rtol=1e-4)


# ---------------------------------------------------------------------------
# Linear circuit through ngspice
# ---------------------------------------------------------------------------

def deck_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                values[name] = float(value)
    return values


def test_linear_circuit_in_ngspice(tmp_path):
    p = deck_parameters(LINEAR)
    result = subprocess.run(["ngspice", "-b", str(LINEAR)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    s = 2j * np.pi * FREQUENCY
    z1 = 1 / (1 / p["r1"] + s * p["c1"])
    z2 = 1 / (1 / p["r2"] + 1 / p["rl"] + s * (p["c2"] + p["cl"]))
    expected = p["gm1"] * p["gm2"] * z1 * z2

    frequency, t = tian.load(tmp_path)
    assert np.allclose(frequency, FREQUENCY, rtol=1e-7)
    useful = np.abs(expected) > 1e-3
    assert np.allclose(t[useful], expected[useful], rtol=1e-4)

    a0 = p["gm1"] * p["r1"] * p["gm2"] / (1 / p["r2"] + 1 / p["rl"])
    f1 = 1 / (2 * np.pi * p["r1"] * p["c1"])
    f2 = 1 / (2 * np.pi * (p["c2"] + p["cl"]) / (1 / p["r2"] + 1 / p["rl"]))
    check_two_pole(run_script(tmp_path), a0, f1, f2)


# ---------------------------------------------------------------------------
# Several crossings and a dip below -180 deg, in both orders
# ---------------------------------------------------------------------------

def gauss(x, centre, width):
    return np.exp(-0.5 * ((x - centre) / width) ** 2)


def conditional_loop(first_dip, second_dip, notch_shift):
    """T with a notch under unity near 3 kHz and phase dips at 630 Hz and 32 kHz.

    |T| is 80 dB falling at 20 dB a decade from 100 Hz to cross unity at 1 MHz,
    with a notch at 3.2 kHz that takes it below 1 and back. first_dip and
    second_dip are the phase at the dip centres. notch_shift is a broad phase
    offset at the notch that sets the margin of its falling crossing. Deep
    phase inside the notch, where |T| < 1, must not count.
    """
    x = np.log10(FREQUENCY)
    log_mag = 4 - np.clip(x - 2, 0, None) - 3.5 * gauss(x, 3.5, 0.15)

    phase = -np.degrees(np.arctan(FREQUENCY / 100))
    phase -= np.where(x < 6, 30 * np.clip(x - 5, 0, 1), 30 + 60 * (x - 6))
    phase += notch_shift * gauss(x, 3.5, 0.3)
    for centre, width, target in ((2.8, 0.1, first_dip), (4.5, 0.1, second_dip), (3.5, 0.04, -260.0)):
        at = np.interp(centre, x, phase)
        phase += (target - at) * gauss(x, centre, width)

    return 10 ** log_mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_dip, second_dip, notch_shift", [
    (-200.0, -190.0, 0.0),
    (-190.0, -200.0, -60.0),
], ids=["deeper_dip_first", "deeper_dip_last"])
def test_conditional_loop(tmp_path, first_dip, second_dip, notch_shift):
    write_case(tmp_path, FREQUENCY, conditional_loop(first_dip, second_dip, notch_shift))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)

    # last falling crossing at 1 MHz, where the phase is -atan(1e4) - 30
    margin = 180 - math.degrees(math.atan(1e4)) - 30
    assert figures["crossings"] == 3
    assert figures["crossover_hz"] == pytest.approx(1e6, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
    assert figures["dc_loop_gain_db"] == pytest.approx(80, abs=0.01)
    assert figures["min_phase_below_crossover_deg"] == pytest.approx(-20, abs=0.02)

    # phase passes -180 deg just above 10 MHz, where |T| is -20 dB
    assert figures["gain_margin_db"] == pytest.approx(20, abs=0.01)


def test_gain_margin_at_first_pass():
    # a phase bump near 40 MHz lifts the phase back over -180 deg and lets it
    # fall again, and either later pass would read 29 dB or more
    t = conditional_loop(-200.0, -190.0, 0.0)
    x = np.log10(FREQUENCY)
    t = t * np.exp(1j * np.radians(60 * gauss(x, 7.6, 0.1)))
    figures = tian.analyse(FREQUENCY, t)
    assert figures["gain_margin_db"] == pytest.approx(20, abs=0.01)


def test_notch_crossing_margin_differs():
    # the falling notch crossing must hold a margin unlike the last one in
    # both cases, or the pick of the last crossing would go untested
    for notch_shift, low, high in ((0.0, 80, 95), (-60.0, 25, 45)):
        t = conditional_loop(-200.0, -190.0, notch_shift)
        phase = np.degrees(np.unwrap(np.angle(t)))
        above = np.abs(t) > 1
        k = np.flatnonzero(above[:-1] & ~above[1:])[0]
        assert low < 180 + phase[k] < high


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def replace_line(path, number, change):
    lines = path.read_text().split("\n")
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines))


def missing(folder):
    (folder / tian.CURRENT_FILE).unlink()


def garbled(folder):
    replace_line(folder / tian.VOLTAGE_FILE, 100, lambda line: line.replace("e-", "x-", 1))


def short_row(folder):
    replace_line(folder / tian.CURRENT_FILE, 50, lambda line: " ".join(line.split()[:4]))


def truncated(folder):
    path = folder / tian.VOLTAGE_FILE
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:120]) + "\n" + lines[120][:30])


def truncated_number(folder):
    path = folder / tian.VOLTAGE_FILE
    text = path.read_text().rstrip()
    path.write_text(text[:-4] + "\n")


def truncated_rows(folder):
    path = folder / tian.CURRENT_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")


def not_a_number(folder):
    replace_line(folder / tian.CURRENT_FILE, 200, lambda line: line.replace(line.split()[2], "nan", 1))


def empty(folder):
    (folder / tian.VOLTAGE_FILE).write_text("")


def wrong_header(folder):
    replace_line(folder / tian.VOLTAGE_FILE, 0, lambda line: line.replace("v(gatedrv)", "v(gate)"))


def shifted_grid(folder):
    def shift(line):
        fields = line.split()
        fields[0] = f"{float(fields[0]) * 1.001:.8e}"
        return " ".join(fields)
    replace_line(folder / tian.CURRENT_FILE, 150, shift)


BAD_INPUT = {
    missing:          "missing",
    garbled:          "not a number",
    short_row:        "columns",
    truncated:        "truncated",
    truncated_number: "cut short",
    truncated_rows:   "frequency grids",
    not_a_number:     "nan",
    empty:            "empty",
    wrong_header:     "header",
    shifted_grid:     "frequency grids",
}


@pytest.mark.parametrize("spoil", BAD_INPUT, ids=lambda spoil: spoil.__name__)
def test_bad_input_fails(two_pole_folder, spoil):
    spoil(two_pole_folder)

    with pytest.raises(tian.TianError, match=BAD_INPUT[spoil]):
        tian.load(two_pole_folder)

    result = run_script(two_pole_folder)
    assert result.returncode != 0
    assert BAD_INPUT[spoil] in result.stderr
    assert result.stdout == ""


def test_no_unity_crossing_fails(tmp_path):
    write_case(tmp_path, FREQUENCY, two_pole(FREQUENCY, 0.5, F1, F2))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "never crosses 1" in result.stderr
    assert result.stdout == ""


def test_positive_feedback_fails(tmp_path):
    write_case(tmp_path, FREQUENCY, -two_pole(FREQUENCY, A0, F1, F2))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not negative feedback" in result.stderr


def test_gain_above_unity_at_top_fails():
    t = two_pole(FREQUENCY, A0, F1, F2) + 2.0 * (FREQUENCY > 1e8)
    with pytest.raises(tian.TianError, match="still above 1"):
        tian.analyse(FREQUENCY, t)


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
