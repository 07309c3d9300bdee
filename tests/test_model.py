# ---------------------------------------------------------------------------
# test_model.py    known-answer and failure tests of the model
# ---------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import bench, decks, montecarlo, spice
from model import equations as eq

CASES = Path(__file__).resolve().parent / "cases"

# 20 points a decade from 100 Hz to 100 kHz, as the model's .noise runs
FREQUENCY = 10 ** (2 + np.arange(61) / 20)


# ---------------------------------------------------------------------------
# Output voltage
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_infinite_gain_gives_reference_and_offset_over_ratio(offset):
    feedback = eq.feedback_voltage(0.6, offset, math.inf, gate=[0.5, 0.8, 1.1], gate_ref=0.8)
    vout = eq.output_voltage(feedback, 0.5, math.inf, vout_pass=1.2)
    assert np.all(vout == (0.6 + offset) / 0.5)


def test_finite_core_gain_error():
    # 0.2 V less gate with A = 1000 takes 0.2 mV off FB and 0.4 mV off VOUT
    feedback = eq.feedback_voltage(0.6, 0.0, 1000.0, gate=0.6, gate_ref=0.8)
    assert feedback == pytest.approx(0.5998, abs=1e-12)
    assert eq.output_voltage(feedback, 0.5, math.inf, 1.2) == pytest.approx(1.1996, abs=1e-12)


def test_finite_loop_gain_divides_the_error():
    # 11 mV from FB / beta, T = 9: the output keeps 9/10 of it
    vout = eq.output_voltage(0.6055, 0.5, 9.0, vout_pass=1.2)
    assert vout == pytest.approx(1.2099, abs=1e-12)


def test_loop_gain():
    assert eq.loop_gain(0.5, 1000.0, 10e-3, 100e-6, 0.0) == pytest.approx(5e4)
    assert eq.loop_gain(0.5, 1000.0, 10e-3, 100e-6, 100e-6) == pytest.approx(2.5e4)


# ---------------------------------------------------------------------------
# Core transfer
# ---------------------------------------------------------------------------

def linear_core(offset, gain, gate_ref=0.8):
    feedback = 0.59 + np.arange(2001) * 10e-6
    gate = np.clip(gate_ref + gain * (feedback - 0.6 - offset), 0.0, 1.8)
    return feedback, gate


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_core_offset_and_gain(offset):
    feedback, gate = linear_core(offset, 1500.0)
    found_offset, found_gain = eq.core_offset_gain(feedback, gate, 0.6, 0.8, 0.6, 1.0)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    assert found_gain == pytest.approx(1500.0, rel=1e-6)


def test_core_local_gain():
    # gate = 0.8 + 1500 x + 5e5 x^2, so dVg/dFB = 1500 + 1e6 x
    feedback = 0.599 + np.arange(201) * 10e-6
    x = feedback - 0.6
    gate = 0.8 + 1500 * x + 5e5 * x ** 2
    at = 0.8 + 1500 * np.array([-5e-4, 5e-4]) + 5e5 * 25e-8
    assert np.allclose(eq.core_gain(feedback, gate, at), [1000.0, 2000.0], rtol=1e-6)
    with pytest.raises(ModelError, match="outside"):
        eq.core_gain(feedback, gate, [gate[-1] + 0.01])


def test_core_case_file():
    table = spice.read_table(CASES / "model_core.dat", ["v-sweep", "v(GATE)", "v(VREF)"])
    offset, gain = eq.core_offset_gain(table["v-sweep"], table["v(GATE)"], 0.6, 0.5, 0.3, 0.7)
    assert offset == pytest.approx(0.2e-3, abs=1e-9)
    assert gain == pytest.approx(1000.0, rel=1e-6)


def test_core_that_falls_fails():
    feedback, gate = linear_core(0.0, 1500.0)
    gate = gate.copy()
    gate[1005] = gate[1003]
    with pytest.raises(ModelError, match="does not rise steadily"):
        eq.core_offset_gain(feedback, gate, 0.6, 0.8, 0.6, 1.0)


def test_core_short_of_gate_range_fails():
    feedback, gate = linear_core(0.0, 1500.0)
    with pytest.raises(ModelError, match="never reaches up"):
        eq.core_offset_gain(feedback, np.minimum(gate, 0.95), 0.6, 0.8, 0.6, 1.0)


# ---------------------------------------------------------------------------
# Pass device
# ---------------------------------------------------------------------------

def square_law_device(k=10e-3, vt=0.4, vin=1.8, lam=0.2):
    gate = np.arange(1801) * 1e-3
    overdrive = np.clip(vin - gate - vt, 0.0, None)

    def current(vout):
        return k * overdrive ** 2 * (1 + lam * (vin - vout))

    return eq.PassDevice(gate, current(1.2), current(1.195), current(1.205), step=0.005)


def test_pass_device_known_answers():
    k, vt, lam = 10e-3, 0.4, 0.2
    device = square_law_device(k, vt, lam=lam)
    scale = 1 + lam * 0.6

    # 0.6 V overdrive at gate 0.8 V
    current = k * 0.36 * scale
    assert device.gate_for(current) == pytest.approx(0.8, abs=1e-5)
    assert device.gm(0.8) == pytest.approx(2 * k * 0.6 * scale, rel=1e-6)
    assert device.gds(0.8) == pytest.approx(k * 0.36 * lam, rel=1e-6)

    # heavier load, lower gate
    gates = device.gate_for(np.array([0.1e-3, 2e-3]))
    assert gates[0] > gates[1]


def test_pass_current_out_of_range_fails():
    device = square_law_device()
    with pytest.raises(ModelError, match="never reaches up"):
        device.gate_for(1.0)
    with pytest.raises(ModelError, match="positive"):
        device.gate_for(-1e-3)


# ---------------------------------------------------------------------------
# Worst over a sweep
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model, largest, index", [
    ([1.2003, 1.1995, 1.2001], 0.5e-3, 1),
    ([1.2001, 1.1995, 1.2003], 0.5e-3, 1),
    ([1.2005, 1.1997, 1.2001], 0.5e-3, 0),
    ([1.2001, 1.1997, 1.2005], 0.5e-3, 2),
], ids=["negative_middle", "negative_middle_reversed", "positive_first", "positive_last"])
def test_largest_difference(model, largest, index):
    found, where = eq.largest_difference(model, [1.2] * 3)
    assert found == pytest.approx(largest, abs=1e-12)
    assert where == index


def test_largest_difference_of_unequal_sweeps_fails():
    with pytest.raises(ModelError, match="different points"):
        eq.largest_difference([1.2, 1.2], [1.2, 1.2, 1.2])


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_white_noise_band():
    power = eq.band_power(FREQUENCY, np.full(61, 10e-9), 100, 100e3)
    assert math.sqrt(power) == pytest.approx(10e-9 * math.sqrt(99900), rel=1e-9)


def test_flicker_noise_band():
    power = eq.band_power(FREQUENCY, np.sqrt(1e-12 / FREQUENCY), 100, 100e3)
    assert power == pytest.approx(1e-12 * math.log(1000), rel=1e-9)


def test_output_noise_adds_powers_through_the_closed_loop():
    noise = eq.output_noise(FREQUENCY, np.full(61, 2.0),
                            {"core": np.full(61, 3e-9), "divider": np.full(61, 4e-9)}, 100, 100e3)
    band = math.sqrt(99900)
    assert noise["core"] == pytest.approx(6e-9 * band, rel=1e-9)
    assert noise["divider"] == pytest.approx(8e-9 * band, rel=1e-9)
    assert noise["total"] == pytest.approx(10e-9 * band, rel=1e-9)


def test_noise_band_off_the_grid_fails():
    with pytest.raises(ModelError, match="not 100 to 100000 Hz"):
        eq.band_power(FREQUENCY[:-1], np.full(60, 1e-9), 100, 100e3)
    with pytest.raises(ModelError, match="not finite"):
        eq.band_power(FREQUENCY, np.full(61, np.nan), 100, 100e3)


# ---------------------------------------------------------------------------
# ngspice runs and tables
# ---------------------------------------------------------------------------

def test_divider_through_ngspice(tmp_path):
    spice.prepare(tmp_path)
    spice.run(tmp_path, "divider", (CASES / "model_divider.sp").read_text())
    table = spice.read_table(tmp_path / "divider.dat", ["v-sweep", "v(FB)", "i(vvout)"])
    assert np.allclose(table["v(FB)"] / table["v-sweep"], 0.25, rtol=1e-9)
    assert np.allclose(-table["i(vvout)"], table["v-sweep"] / 4e3, rtol=1e-9)


def test_ngspice_error_fails(tmp_path):
    spice.prepare(tmp_path)
    with pytest.raises(ModelError, match="vmissing|no such device"):
        spice.run(tmp_path, "broken", (CASES / "model_broken.sp").read_text())


def spoil(path, change):
    lines = path.read_text().split("\n")
    lines[3] = change(lines[3])
    path.write_text("\n".join(lines))


BAD_TABLES = {
    "missing":        (lambda path: path.unlink(), "missing"),
    "empty":          (lambda path: path.write_text(""), "empty"),
    "missing_column": (lambda path: spoil(path, lambda line: " ".join(line.split()[:2])), "columns"),
    "not_a_number":   (lambda path: spoil(path, lambda line: line.replace("e-01", "x-01", 1)), "not a number"),
    "nan":            (lambda path: spoil(path, lambda line: line.replace(line.split()[1], "nan")), "not finite"),
    "wrong_header":   (lambda path: path.write_text(path.read_text().replace("v(GATE)", "v(gate)")), "header"),
    "truncated":      (lambda path: path.write_text(path.read_text().rstrip("\n")[:-5]), "truncated"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_bad_table_fails(tmp_path, name):
    path = tmp_path / "core.dat"
    shutil.copy(CASES / "model_core.dat", path)
    damage, message = BAD_TABLES[name]
    damage(path)
    with pytest.raises(ModelError, match=message):
        spice.read_table(path, ["v-sweep", "v(GATE)", "v(VREF)"])


# ---------------------------------------------------------------------------
# Top cell with the loop split
# ---------------------------------------------------------------------------

def test_split_top_keeps_the_instance_order():
    ports, text = decks.split_top()
    assert ports == ["VIN", "VSS", "VREF", "IBIAS", "EN", "FB_CORE", "VOUT_CORE", "GATE_CORE",
                     "GATE_PASS", "VOUT_PASS", "VOUT_DIV", "FB_DIV"]
    top = decks.TOP_CELL.read_text()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert names == [line.split()[0] for line in top.splitlines() if line.startswith("x")]


def test_split_top_without_divider_fails(tmp_path):
    path = tmp_path / "nevis_rail.spice"
    path.write_text("\n".join(line for line in decks.TOP_CELL.read_text().splitlines()
                              if not line.startswith("xdiv")) + "\n")
    with pytest.raises(ModelError, match="no FB on block xdiv"):
        decks.split_top(path)


# ---------------------------------------------------------------------------
# Block results in the bench
# ---------------------------------------------------------------------------

@pytest.fixture
def divider_folder(tmp_path):
    shutil.copy(CASES / "model_divider.dat", tmp_path / "divider.dat")
    rows = [" frequency         onoise_spectrum  "]
    rows += [f" {f:.10e}  {50e-9:.10e} " for f in FREQUENCY]
    (tmp_path / "divider_noise.dat").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_divider_result(divider_folder):
    divider = bench.divider_result(divider_folder)
    assert divider["ratio"] == pytest.approx(0.5, rel=1e-9)
    assert divider["current"] == pytest.approx(2e-6, rel=1e-9)
    assert divider["conductance"] == pytest.approx(1 / 600e3, rel=1e-6)


def test_garbled_divider_result_fails(divider_folder):
    spoil(divider_folder / "divider.dat", lambda line: " ".join(line.split()[:2]))
    with pytest.raises(ModelError, match="columns"):
        bench.divider_result(divider_folder)


def test_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------

def test_draws_without_spread_keep_the_systematic_error():
    errors = montecarlo.draw_outputs(0.5, [-0.5, 1.0, 2.0], 0.0, 0.0, 10, np.random.default_rng(1))
    assert np.allclose(errors, [[-0.5, 1.0, 2.0]] * 10, atol=1e-9)


def test_offset_spread_doubles_at_the_output():
    errors = montecarlo.draw_outputs(0.5, [0.0], 1.0, 0.0, 100_000, np.random.default_rng(1))
    assert np.std(errors) == pytest.approx(2.0, rel=0.02)


def test_ratio_spread_at_the_output():
    # dVOUT = -VOUT dbeta / beta, 2.4 mV for a ratio sigma of 1e-3
    errors = montecarlo.draw_outputs(0.5, [0.0], 0.0, 1e-3, 100_000, np.random.default_rng(1))
    assert np.std(errors) == pytest.approx(2.4, rel=0.02)
    assert np.mean(errors) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("row, inside", [
    ([-12.5, 0.0, 5.0], False),
    ([5.0, 0.0, -12.5], False),
    ([12.5, 0.0, -5.0], False),
    ([-5.0, 0.0, 12.5], False),
    ([11.9, 0.0, -11.9], True),
], ids=["low_first", "low_last", "high_first", "high_last", "inside"])
def test_within_needs_every_load(row, inside):
    assert montecarlo.within(np.array([row]), 0.01) == (1.0 if inside else 0.0)


def test_read_figures():
    figures = montecarlo.read_figures(CASES / "model_bench.log", ["offset_mv", "divider_ratio"])
    assert figures == {"offset_mv": -1.25, "divider_ratio": 0.5003}


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 1.0\n", "no figure divider_ratio"),
    ("offset_mv = 1.0\ndivider_ratio = 0.5x\n", "not a number"),
    ("offset_mv = 1.0\ndivider_ratio = nan\n", "not finite"),
    ("offset_mv = 1.0\nTraceback (most recent call last):\n", "is not a figure"),
])
def test_bad_figures_fail(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        montecarlo.read_figures(path, ["offset_mv", "divider_ratio"])


def write_log(path, **figures):
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_yield_summary(tmp_path, capsys):
    corners, mismatch = tmp_path / "corners", tmp_path / "mismatch"
    for corner in montecarlo.CORNERS:
        write_log(montecarlo.corner_log(corners, corner), divider_ratio=0.5,
                  model_vout_low_mv=-1.0, model_vout_1ma_mv=0.0, model_vout_high_mv=1.0)
    for sample, (offset, transistors) in enumerate([(-1.0, -2.0), (0.0, 0.0), (1.0, 2.0)], start=1):
        write_log(mismatch / "spec" / "model" / f"tt_sample_{sample}" / "command.log",
                  offset_mv=offset, divider_ratio=0.5, vout_transistors_1ma_mv=transistors,
                  model_vout_1ma_mv=transistors, error_mv=0.01 * sample)

    summary = tmp_path / "summary.json"
    assert montecarlo.main(["--corners", str(corners), "--mismatch", str(mismatch),
                            "--summary", str(summary), "--command", "make yield",
                            "--samples", "20000"]) == 0
    result = json.loads(summary.read_text())

    assert set(result) == {"command", "samples", "transistor_sigma_tt_mv", "corners"}
    assert result["command"] == "make yield"
    assert result["samples"] == 20000
    assert result["transistor_sigma_tt_mv"] == pytest.approx(2.0)
    assert list(result["corners"]) == list(montecarlo.CORNERS)
    for figures in result["corners"].values():
        assert set(figures) == {"mean_mv", "sigma_mv", "yield_1pct", "yield_2pct"}
        # offset sigma 1 mV gives 2 mV at the output; 12 mV less 1 mV is 5.5 sigma
        assert figures["sigma_mv"] == pytest.approx(2.0, rel=0.03)
        assert figures["yield_1pct"] == pytest.approx(1.0, abs=1e-3)
    out = capsys.readouterr().out
    assert "transistors, load sweep       2.0000 mV" in out
    assert "in any sample: 0.0300 mV" in out


def test_yield_without_samples_fails(tmp_path, capsys):
    assert montecarlo.main(["--corners", str(tmp_path), "--mismatch", str(tmp_path),
                            "--summary", str(tmp_path / "summary.json"), "--command", "make yield"]) == 1
    assert "fewer than two mismatch samples" in capsys.readouterr().err
    assert not (tmp_path / "summary.json").exists()
