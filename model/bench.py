# ---------------------------------------------------------------------------
# bench.py    model figures against the transistor regulator
# ---------------------------------------------------------------------------
"""Block runs, model and whole-regulator runs of the model bench.

Every parameter of the model comes from a block run in this folder at this
corner, and the same command simulates the whole regulator, because benches
share no results. The core and the divider are run inside the top cell with
the loop split, so a mismatch sample gives them the same deviations as the
whole regulator and the model can be held to it sample by sample.

The output noise is an estimate from .noise of the blocks: the core referred
to FB with the pass gate as its load, the divider at FB and the bench's IBIAS
source, which is outside the macro, each through the closed-loop gain
G/(1 + T) from a source in series with FB to VOUT. In band that gain is
1/beta. Near 100 kHz the loop gain falls
towards one, so G and T are taken from an AC run of the loop opened at FB,
because a flat 1/beta up to the band edge would overstate the noise there.
The pass device's own noise is divided by the loop gain and is left out.
"""

import math
import os
import sys
from pathlib import Path

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import ModelError  # noqa: E402
from model import decks, spice  # noqa: E402
from model import equations as eq  # noqa: E402

LOADS           = (0.1e-3, 1e-3, 2e-3)    # A, ends and middle of the load range
NOISE_LOAD      = 1e-3                    # A, as the output noise row
GATE_MARGIN     = 0.05                    # V, core transfer beyond the gate range
DIVIDER_CURRENT = 2e-6                    # A, 1.2 V over 26 units of 23.3 kOhm


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def pass_run(folder, header, netlist, vdd):
    spice.run(folder, "pass", decks.pass_device(header, netlist, vdd))
    curves = [spice.read_table(folder / name, ["v-sweep", "i(vvout)"])
              for name in ("pass.dat", "pass_low.dat", "pass_high.dat")]
    gate = curves[0]["v-sweep"]
    for curve in curves[1:]:
        if not np.array_equal(curve["v-sweep"], gate):
            raise ModelError("the pass device runs have different gate sweeps")
    return eq.PassDevice(gate, *(curve["i(vvout)"] for curve in curves), step=decks.VOUT_STEP)


def divider_result(folder):
    table = spice.read_table(folder / "divider.dat", ["v-sweep", "v(FBDIV)", "i(vvdiv)"])
    vout, fb, current = table["v-sweep"], table["v(FBDIV)"], -table["i(vvdiv)"]
    if len(vout) != 3 or not np.isclose(vout[1], decks.VOUT_PASS):
        raise ModelError("the divider run does not hold VOUT at 1.2 V and either side")

    noise = spice.read_table(folder / "divider_noise.dat", ["frequency", "onoise_spectrum"])
    return {
        "ratio":       fb[1] / vout[1],
        "current":     current[1],
        "conductance": (current[2] - current[0]) / (vout[2] - vout[0]),
        "frequency":   noise["frequency"],
        "noise":       noise["onoise_spectrum"],
    }


def core_run(folder, header, netlist, gate_low, gate_high, gate_ref):
    spice.run(folder, "core", decks.core(header, netlist, gate_low, gate_high, gate_ref))
    table = spice.read_table(folder / "core.dat", ["v-sweep", "v(GATE)", "v(VREF)"])

    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *decks.BIAS_DEVICES]
    noise = spice.read_table(folder / "core_noise.dat", names)
    gain = noise["onoise_spectrum"] / noise["inoise_spectrum"]
    bias = np.sqrt(sum(noise[name] ** 2 for name in decks.BIAS_DEVICES)) / gain
    core = np.sqrt(noise["inoise_spectrum"] ** 2 - bias ** 2)
    return {
        "feedback":  table["v-sweep"],
        "gate":      table["v(GATE)"],
        "reference": float(np.mean(table["v(VREF)"])),
        "frequency": noise["frequency"],
        "core":      core,
        "bias":      bias,
    }, divider_result(folder)


def loop_run(folder, header, netlist):
    spice.run(folder, "loop", decks.opened_loop(header, netlist, NOISE_LOAD))
    return spice.read_table(folder / "loop.dat", ["frequency", "closed", "loop_mag"])


def regulator_run(folder, header, netlist):
    spice.run(folder, "regulator", decks.regulator(header, netlist, NOISE_LOAD))
    sweep = spice.read_table(folder / "regulator.dat", ["i-sweep", "v(VOUT)", "v(xdut.gate)", "v(xdut.fb)"])
    load = sweep["i-sweep"]
    if not (np.isclose(load[0], LOADS[0]) and np.isclose(load[-1], LOADS[-1])):
        raise ModelError("the regulator's load sweep does not run from 0.1 to 2 mA")
    if np.max(np.abs(sweep["v(VOUT)"] - 1.2)) > 0.1:
        raise ModelError("VOUT is more than 100 mV from 1.2 V in the load sweep, so the loop is not regulating")
    noise = spice.read_table(folder / "regulator_noise.dat", ["frequency", "onoise_spectrum"])
    return sweep, noise


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def same_grid(*frequencies):
    first = frequencies[0]
    for other in frequencies[1:]:
        if len(other) != len(first) or not np.allclose(other, first, rtol=1e-6, atol=0):
            raise ModelError("the noise and loop runs have different frequency grids")
    return first


def measure(folder, header, netlist, vdd):
    """Runs every deck and returns the figures in print order."""
    spice.prepare(folder)

    # pass device, with the divider current taken at its nominal 2 uA until
    # the divider is measured beside the core
    device = pass_run(folder, header, netlist, vdd)
    gates = device.gate_for(np.array(LOADS) + DIVIDER_CURRENT)

    # core and divider, at the gate range of the loads
    core, divider = core_run(folder, header, netlist,
                             gates.min() - GATE_MARGIN, gates.max() + GATE_MARGIN, gates[1])
    ratio, divider_current = divider["ratio"], divider["current"]
    gates = device.gate_for(np.array(LOADS) + divider_current)
    gate_ref = gates[1]
    offset, gain = eq.core_offset_gain(core["feedback"], core["gate"], core["reference"],
                                       gate_ref, gates.min(), gates.max())

    # whole regulator
    sweep, regulator_noise = regulator_run(folder, header, netlist)
    load = sweep["i-sweep"]

    # model over the regulator's load points
    gate = device.gate_for(load + divider_current)
    gm, gds = device.gm(gate), device.gds(gate)
    segment = eq.rising_segment(core["feedback"], core["gate"], gates.min(), gates.max())
    local_gain = eq.core_gain(core["feedback"][segment], core["gate"][segment], gate)
    loop = eq.loop_gain(ratio, local_gain, gm, gds, divider["conductance"])
    feedback = eq.feedback_voltage(core["reference"], offset, gain, gate, gate_ref)
    vout = eq.output_voltage(feedback, ratio, loop, decks.VOUT_PASS)

    # noise through the closed loop
    closed = loop_run(folder, header, netlist)
    frequency = same_grid(closed["frequency"], core["frequency"], divider["frequency"],
                          regulator_noise["frequency"])
    noise = eq.output_noise(frequency, closed["closed"],
                            {"core": core["core"], "divider": divider["noise"], "bias": core["bias"]},
                            *decks.BAND)
    transistor_noise = math.sqrt(eq.band_power(frequency, regulator_noise["onoise_spectrum"], *decks.BAND))

    # figures
    ends = [0, int(np.argmin(np.abs(load - LOADS[1]))), len(load) - 1]
    if not np.isclose(load[ends[1]], LOADS[1]):
        raise ModelError("the regulator's load sweep holds no 1 mA point")
    error_mv = 1e3 * (vout - 1.2)
    figures = {
        "error_mv":                  1e3 * eq.largest_difference(vout, sweep["v(VOUT)"])[0],
        "offset_mv":                 1e3 * offset,
        "core_gain_db":              20 * math.log10(gain),
        "core_gain_100u_db":         20 * math.log10(local_gain[ends[0]]),
        "core_gain_2m_db":           20 * math.log10(local_gain[ends[2]]),
        "gate_ref_v":                gate_ref,
        "divider_ratio":             ratio,
        "divider_current_ua":        1e6 * divider_current,
        "loop_gain_100u_db":         20 * math.log10(loop[ends[0]]),
        "loop_gain_2m_db":           20 * math.log10(loop[ends[2]]),
        "gm_100u_ms":                1e3 * gm[ends[0]],
        "gm_2m_ms":                  1e3 * gm[ends[2]],
        "gds_100u_us":               1e6 * gds[ends[0]],
        "gds_2m_us":                 1e6 * gds[ends[2]],
        "model_vout_100u_mv":        error_mv[ends[0]],
        "model_vout_1ma_mv":         error_mv[ends[1]],
        "model_vout_2m_mv":          error_mv[ends[2]],
        "model_vout_low_mv":         error_mv.min(),
        "model_vout_high_mv":        error_mv.max(),
        "model_regulation_mv":       error_mv.max() - error_mv.min(),
        "vout_transistors_1ma_mv":   1e3 * (sweep["v(VOUT)"][ends[1]] - 1.2),
        "regulation_transistors_mv": 1e3 * (sweep["v(VOUT)"].max() - sweep["v(VOUT)"].min()),
        "noise_estimate_uvrms":      1e6 * noise["total"],
        "noise_core_uvrms":          1e6 * noise["core"],
        "noise_divider_uvrms":       1e6 * noise["divider"],
        "noise_bias_uvrms":          1e6 * noise["bias"],
        "noise_transistors_uvrms":   1e6 * transistor_noise,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})",
              file=sys.stderr)
        return 1

    try:
        figures = measure(Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve(), vdd)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
