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
from model import bench, decks, montecarlo, spice, statistics
from model import equations as eq

CASES = Path(__file__).resolve().parent / "cases"

# 20 points a decade from 100 Hz to 100 kHz, as the model's .noise runs
FREQUENCY = 10 ** (2 + np.arange(61) / 20)


# ---------------------------------------------------------------------------
# Output voltage
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_infinite_gain_gives_reference_and_offset_over_ratio(offset):
    feedback = eq.feedback_voltage(0.6012, offset, math.inf, gate=[0.5, 0.8, 1.1], gate_ref=0.8)
    vout = eq.output_voltage(feedback, 0.4987, math.inf, vout_pass=1.2)
    assert np.allclose(vout, (0.6012 + offset) / 0.4987, rtol=0, atol=1e-12)


def test_finite_core_gain_error():
    # 0.2 V less gate with A = 1000 takes 0.2 mV off FB, and 0.2 mV / 0.4993 off VOUT
    feedback = eq.feedback_voltage(0.5987, 0.0, 1000.0, gate=0.6, gate_ref=0.8)
    assert feedback == pytest.approx(0.5985, abs=1e-12)
    assert eq.output_voltage(feedback, 0.4993, math.inf, 1.2) == pytest.approx(0.5985 / 0.4993, abs=1e-12)


def test_finite_loop_gain_divides_the_error():
    # FB / beta is 1.2110 V, T = 9: the output keeps 9/10 of the 11 mV
    vout = eq.output_voltage(0.4991 * 1.2110, 0.4991, 9.0, vout_pass=1.2)
    assert vout == pytest.approx(1.2099, abs=1e-12)


def test_loop_gain():
    assert eq.loop_gain(0.4983, 1000.0, 10e-3, 100e-6, 0.0) == pytest.approx(4.983e4)
    assert eq.loop_gain(0.4983, 1000.0, 10e-3, 100e-6, 100e-6) == pytest.approx(2.4915e4)


# ---------------------------------------------------------------------------
# Core transfer
# ---------------------------------------------------------------------------

def linear_core(offset, gain, gate_ref=0.8, reference=0.6):
    feedback = reference - 0.01 + np.arange(2001) * 10e-6
    gate = np.clip(gate_ref + gain * (feedback - reference - offset), 0.0, 1.8)
    return feedback, gate


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_core_offset_and_gain(offset):
    feedback, gate = linear_core(offset, 1500.0, reference=0.6012)
    found_offset, found_gain = eq.core_offset_gain(feedback, gate, 0.6012, 0.8, 0.6, 1.0)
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
    reference = float(np.mean(table["v(VREF)"]))
    assert reference == pytest.approx(0.6012, abs=1e-12)
    offset, gain = eq.core_offset_gain(table["v-sweep"], table["v(GATE)"], reference, 0.5, 0.3, 0.7)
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


def test_falling_noise_band():
    # power density 1e-10 / f^2, which integrates to 1e-10 (1/100 - 1/1e5)
    power = eq.band_power(FREQUENCY, 1e-5 / FREQUENCY, 100, 100e3)
    assert power == pytest.approx(1e-10 * (1 / 100 - 1 / 100e3), rel=1e-9)


def test_noise_band_with_a_corner():
    # white 4e-16 V2/Hz above 1 kHz and 4e-13 / f below it, summed by segment
    density = np.sqrt(np.where(FREQUENCY < 1e3, 4e-13 / FREQUENCY, 4e-16))
    expected = 4e-13 * math.log(10) + 4e-16 * (100e3 - 1e3)
    assert eq.band_power(FREQUENCY, density, 100, 100e3) == pytest.approx(expected, rel=1e-9)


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
    assert divider["ratio"] == pytest.approx(299 / 600, rel=1e-9)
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

def test_outputs_without_spread_keep_the_systematic_error():
    errors = montecarlo.outputs(0.4987, [-0.5, 1.0, 2.0], np.zeros(10), np.zeros(10))
    assert np.allclose(errors, [[-0.5, 1.0, 2.0]] * 10, atol=1e-9)


def test_offset_moves_the_output_by_itself_over_the_ratio():
    errors = montecarlo.outputs(0.4987, [0.0], [1.0, -1.0], [0.0, 0.0])
    assert np.allclose(errors[:, 0], [1.0 / 0.4987, -1.0 / 0.4987], rtol=1e-12)


def test_ratio_moves_the_output_against_itself():
    # dVOUT = -VOUT dbeta / (beta + dbeta)
    errors = montecarlo.outputs(0.4987, [0.0], [0.0], [1e-3])
    assert errors[0, 0] == pytest.approx(-1200 * 1e-3 / 0.4997, rel=1e-12)


def skewed_pairs(rng, count=30):
    offset = rng.gamma(2.0, 0.5, count) - 1.0
    ratio = -1e-4 * offset + rng.normal(0, 1.5e-4, count)
    return np.column_stack([offset, ratio])


def test_joint_draws_keep_mean_covariance_and_skew():
    pairs = skewed_pairs(np.random.default_rng(7))
    draws = montecarlo.joint_deviations(pairs, 400_000, np.random.default_rng(3))
    assert np.allclose(draws.mean(axis=0), pairs.mean(axis=0), rtol=0,
                       atol=[0.01, 0.01 * pairs[:, 1].std()])
    assert np.allclose(np.cov(draws, rowvar=False), np.cov(pairs, rowvar=False), rtol=0.02)
    wanted = np.corrcoef(pairs, rowvar=False)[0, 1]
    assert wanted < -0.3
    assert np.corrcoef(draws, rowvar=False)[0, 1] == pytest.approx(wanted, abs=0.01)

    # the kernel thins the skew by about (1 + h^2)^-1.5, but keeps its sign
    skew = lambda x: np.mean((x - x.mean()) ** 3) / x.std() ** 3  # noqa: E731
    assert skew(pairs[:, 0]) > 0.5
    assert 0.3 * skew(pairs[:, 0]) < skew(draws[:, 0]) < skew(pairs[:, 0])


def test_joint_draws_need_two_samples():
    with pytest.raises(ModelError, match="at least two samples"):
        montecarlo.joint_deviations(np.zeros((1, 2)), 10, np.random.default_rng(1))


@pytest.mark.parametrize("row, inside", [
    ([-12.5, 0.0, 5.0], False),
    ([5.0, 0.0, -12.5], False),
    ([12.5, 0.0, -5.0], False),
    ([-5.0, 0.0, 12.5], False),
    ([11.9, 0.0, -11.9], True),
], ids=["low_first", "low_last", "high_first", "high_last", "inside"])
def test_within_needs_every_load(row, inside):
    assert montecarlo.within(np.array([row]), 0.01) == (1.0 if inside else 0.0)
    assert montecarlo.count_within(np.array([row, [0.0, 0.0, 0.0]]), 0.01) == (2 if inside else 1)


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


# each corner's own ratio and load errors, VOUT - 1.2 V in mV at 0.1, 1 and 2 mA
CORNER_FIGURES = {
    "tt":        (0.4987, 0.4, 0.3, 0.1),
    "ss_cold":   (0.4991, 0.7, 0.5, 0.2),
    "ff_hot":    (0.4979, 0.1, 0.0, -0.3),
    "ss_rclow":  (0.4995, -0.2, -0.4, -0.6),
    "ff_rchigh": (0.4983, 1.6, 1.3, 0.9),
}


def test_yield_summary(tmp_path, capsys):
    corners, mismatch = tmp_path / "corners", tmp_path / "mismatch"
    for corner, (ratio, low_load, middle, high_load) in CORNER_FIGURES.items():
        write_log(montecarlo.corner_log(corners, corner), offset_mv=0.2, divider_ratio=ratio,
                  model_vout_low_mv=min(low_load, high_load), model_vout_1ma_mv=middle,
                  model_vout_high_mv=max(low_load, high_load))

    # three samples at tt, offsets of -1, 0 and +7 mV about tt's 0.2 mV with the ratio
    # unchanged; the third lies outside 1 % and inside 2 % at every corner once moved there
    tt_ratio = CORNER_FIGURES["tt"][0]
    for sample, offset in enumerate([-1.0, 0.0, 7.0], start=1):
        vout = offset / tt_ratio
        write_log(mismatch / "spec" / "model" / f"tt_sample_{sample}" / "command.log",
                  offset_mv=0.2 + offset, divider_ratio=tt_ratio, vout_transistors_1ma_mv=vout,
                  model_vout_1ma_mv=vout, error_mv=0.01 * sample,
                  model_vout_low_mv=vout - 0.1, model_vout_high_mv=vout + 0.1)

    summary = tmp_path / "summary.json"
    assert montecarlo.main(["--corners", str(corners), "--mismatch", str(mismatch),
                            "--summary", str(summary), "--command", "make yield",
                            "--samples", "20000"]) == 0
    result = json.loads(summary.read_text())

    assert result["command"] == "make yield"
    assert result["samples"] == 20000
    assert result["mismatch_samples"] == 3
    assert list(result["corners"]) == list(montecarlo.CORNERS)
    mean_deviation = 2.0 / tt_ratio
    for corner, figures in result["corners"].items():
        ratio, _, middle, _ = CORNER_FIGURES[corner]
        # each corner keeps its own systematic error, moved by the samples' mean offset
        assert figures["mean_mv"] == pytest.approx(middle + mean_deviation * tt_ratio / ratio, abs=0.2)
        assert figures["yield_1pct_samples"] == 2
        assert figures["yield_2pct_samples"] == 3
        assert figures["yield_1pct_lower_bound"] == pytest.approx(0.1354, abs=1e-4)
        assert figures["yield_2pct_lower_bound"] == pytest.approx(0.05 ** (1 / 3), rel=1e-9)
    means = [figures["mean_mv"] for figures in result["corners"].values()]
    assert len(set(np.round(means, 3))) == len(means)
    out = capsys.readouterr().out
    assert "in any sample: 0.0300 mV" in out


def test_yield_without_samples_fails(tmp_path, capsys):
    assert montecarlo.main(["--corners", str(tmp_path), "--mismatch", str(tmp_path),
                            "--summary", str(tmp_path / "summary.json"), "--command", "make yield"]) == 1
    assert "fewer than two mismatch samples" in capsys.readouterr().err
    assert not (tmp_path / "summary.json").exists()


# ---------------------------------------------------------------------------
# Sample statistics
# ---------------------------------------------------------------------------

def test_sigma_interval_of_thirty_samples():
    # chi-square quantiles of 29 degrees of freedom, 2.5 % and 97.5 %: 16.047 and 45.722
    values = np.random.default_rng(5).normal(0.0, 2.0, 30)
    sigma, low, high = statistics.sigma_interval(values)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert low == pytest.approx(sigma * math.sqrt(29 / 45.722), rel=1e-4)
    assert high == pytest.approx(sigma * math.sqrt(29 / 16.047), rel=1e-4)


@pytest.mark.parametrize("good, count, bound", [
    (30, 30, 0.05 ** (1 / 30)),
    (200, 200, 0.05 ** (1 / 200)),
    (0, 10, 0.0),
    (1, 1, 0.05),
])
def test_yield_lower_bound(good, count, bound):
    assert statistics.yield_lower_bound(good, count) == pytest.approx(bound, rel=1e-9, abs=1e-12)


def test_yield_lower_bound_with_failures():
    # one-sided 95 % bound of 98 good in 100, from the binomial tail
    bound = statistics.yield_lower_bound(98, 100)
    tail = sum(math.comb(100, k) * bound ** k * (1 - bound) ** (100 - k) for k in range(98, 101))
    assert tail == pytest.approx(0.05, rel=1e-6)


def write_load_run(folder, values):
    for sample, (at_1ma, largest) in enumerate(values, start=1):
        log = folder / "spec" / "load" / f"tt_sample_{70 + sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"Circuit: nevis-rail load regulation\nvout_error_mv = {largest}\n"
                       f"regulation_mv = 0.3\nvout_1ma_mv = {at_1ma}\n")


def test_load_samples_and_summary(tmp_path):
    write_load_run(tmp_path, [(1.0, 1.2), (-2.0, 2.3), (9.5, 12.4), (3.0, 3.1)])
    values = statistics.load_samples(tmp_path)
    assert values.tolist() == [[1.0, 1.2], [-2.0, 2.3], [9.5, 12.4], [3.0, 3.1]]
    result = statistics.summary(values[:, 0], values[:, 1])
    assert result["samples"] == 4
    assert result["mean_mv"] == pytest.approx(2.875)
    assert result["within_1pct"] == 3
    assert result["within_2pct"] == 4
    assert result["skewness"] > 0


def test_load_sample_without_figure_fails(tmp_path):
    write_load_run(tmp_path, [(1.0, 1.2), (-2.0, 2.3)])
    log = tmp_path / "spec" / "load" / "tt_sample_72" / "run.log"
    log.write_text(log.read_text().replace("vout_1ma_mv", "vout_1ma"))
    with pytest.raises(ModelError, match="no figure vout_1ma_mv"):
        statistics.load_samples(tmp_path)


def test_statistics_without_samples_fail(tmp_path, capsys):
    assert statistics.main([str(tmp_path)]) == 1
    assert "fewer than two load samples" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Model bench end to end
# ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def known_regulator_vout(load):
    """VOUT of the known blocks of model_netlist.spice at VIN 1.8 V, by bisection."""
    ratio = 299 / 600

    def excess(vout):
        gate = 0.9 + 1500 * (vout * ratio - 0.6 - 1.3e-3)
        current = 10e-3 * max(1.8 - gate - 0.4, 0.0) ** 2 * (1 + 0.2 * (1.8 - vout))
        return current - load - vout / 600e3

    low, high = 1.19, 1.21
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return (low + high) / 2


def test_model_bench_on_known_blocks(tmp_path):
    # Every deck of the bench runs in ngspice on blocks whose answers are known:
    # an ideal core with 1.3 mV of offset and a gain of 1500, a square-law pass
    # device and a 301k over 299k divider, with stand-ins for the kit devices.
    figures = bench.measure(tmp_path, CASES / "model_kit.spice", CASES / "model_netlist.spice", 1.8)
    ratio = 299 / 600

    assert figures["divider_ratio"] == pytest.approx(ratio, rel=1e-7)
    assert figures["divider_current_ua"] == pytest.approx(1.2 / 600e3 * 1e6, rel=1e-6)
    assert figures["core_gain_db"] == pytest.approx(20 * math.log10(1500), abs=1e-3)

    # the reference gate voltage carries 1 mA and the divider's 2 uA at VOUT = 1.2 V
    gate_ref = 1.4 - math.sqrt((1e-3 + 2e-6) / (10e-3 * (1 + 0.2 * 0.6)))
    assert figures["gate_ref_v"] == pytest.approx(gate_ref, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(1.3 + 1e3 * (gate_ref - 0.9) / 1500, abs=1e-3)

    # the transistor sweep and the model both give the known output
    expected = 1e3 * (known_regulator_vout(1e-3) - 1.2)
    assert figures["vout_transistors_1ma_mv"] == pytest.approx(expected, abs=2e-3)
    assert figures["model_vout_1ma_mv"] == pytest.approx(expected, abs=2e-3)
    assert figures["error_mv"] < 5e-3

    # thermal noise of 10 kOhm at FB and of the divider's 301k || 299k, each
    # times 1/beta in band
    kt4 = 4 * BOLTZMANN * (27 + 273.15)
    band = 100e3 - 100
    core = math.sqrt(kt4 * 10e3 * band) / ratio
    divider = math.sqrt(kt4 * (301e3 * 299e3 / 600e3) * band) / ratio
    assert figures["noise_core_uvrms"] == pytest.approx(1e6 * core, rel=0.02)
    assert figures["noise_divider_uvrms"] == pytest.approx(1e6 * divider, rel=0.02)
    assert 0 < figures["noise_bias_uvrms"] < 0.1 * figures["noise_core_uvrms"]
