# ---------------------------------------------------------------------------
# equations.py    DC error and noise equations of the regulator
# ---------------------------------------------------------------------------
"""Output voltage, loop gain and output noise from block figures.

The error amplifier holds FB at VREF plus its input offset Vos, taken at a
reference gate voltage Vg_ref, plus what its finite gain A needs to move the
pass gate from there:

    FB   = VREF + Vos + (Vg - Vg_ref) / A          A = dVg/dFB > 0
    VOUT = FB / beta

The gate voltage Vg at each load follows from the pass device's current
against gate voltage at VOUT = 1.2 V, carrying the load and the divider
current. The small departure of VOUT from 1.2 V changes the pass and divider
currents through gds + G_div, which the loop gain

    T = beta A gm / (gds + G_div)

divides down, so VOUT = 1.2 V + (FB / beta - 1.2 V) T / (1 + T). The loop
gain at each load takes the core's local gain at that gate voltage.
"""

import numpy as np

from model import ModelError


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def rising_segment(x, y, low, high):
    """Slice of the samples over which y rises strictly from below low to above high."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise ModelError("a curve needs at least two points of equal length")

    below = np.flatnonzero(y <= low)
    if not len(below):
        raise ModelError(f"the curve never reaches down to {low:.6g}")
    first = below[-1]
    above = np.flatnonzero(y[first:] >= high)
    if not len(above):
        raise ModelError(f"the curve never reaches up to {high:.6g}")
    last = first + above[0]

    segment = slice(first, last + 1)
    if np.any(np.diff(y[segment]) <= 0):
        raise ModelError(f"the curve does not rise steadily from {low:.6g} to {high:.6g}")
    return segment


# ---------------------------------------------------------------------------
# Error amplifier core
# ---------------------------------------------------------------------------

def core_offset_gain(feedback, gate, reference, gate_ref, gate_low, gate_high):
    """Input offset Vos (V) and gain A = dVg/dFB of the core at gate_ref.

    feedback and gate are the core's DC transfer with VREF at reference,
    which must rise steadily from gate_low to gate_high.
    """
    if not gate_low < gate_ref < gate_high:
        raise ModelError("the reference gate voltage lies outside the gate range")
    segment = rising_segment(feedback, gate, gate_low, gate_high)
    fb, vg = np.asarray(feedback)[segment], np.asarray(gate)[segment]
    offset = np.interp(gate_ref, vg, fb) - reference
    return offset, float(core_gain(fb, vg, gate_ref))


def core_gain(feedback, gate, at):
    """Local gain dVg/dFB of a rising transfer where the gate is at, by central differences."""
    feedback = np.asarray(feedback, dtype=float)
    gate = np.asarray(gate, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(gate) < 3 or np.any(at < gate[0]) or np.any(at > gate[-1]):
        raise ModelError("a gate voltage lies outside the core's transfer, or the transfer is too short")
    return np.interp(at, gate, np.gradient(gate, feedback))


def feedback_voltage(reference, offset, gain, gate, gate_ref):
    """FB that holds the pass gate at gate, from the linear core."""
    return reference + offset + (np.asarray(gate, dtype=float) - gate_ref) / gain


# ---------------------------------------------------------------------------
# Pass device
# ---------------------------------------------------------------------------

class PassDevice:
    """Drain current against gate voltage at one VOUT and at VOUT -/+ step."""

    def __init__(self, gate, current, current_low, current_high, step):
        self.gate = np.asarray(gate, dtype=float)
        self.current = np.asarray(current, dtype=float)
        self.current_low = np.asarray(current_low, dtype=float)
        self.current_high = np.asarray(current_high, dtype=float)
        self.step = step
        if not (len(self.gate) == len(self.current) == len(self.current_low) == len(self.current_high)):
            raise ModelError("the pass device curves have different lengths")
        if len(self.gate) < 2 or np.any(np.diff(self.gate) <= 0):
            raise ModelError("the pass device's gate sweep does not rise")

    def gate_for(self, current):
        """Gate voltage at which the device carries current (A)."""
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ModelError("the pass current must be positive")

        # the current falls as the gate rises, so the curve is read backwards
        gate, sweep = self.gate[::-1], self.current[::-1]
        segment = rising_segment(gate, sweep, current.min(), current.max())
        if sweep[segment][0] <= 0:
            raise ModelError("the pass device's current is not positive below the load range")
        return np.interp(np.log(current), np.log(sweep[segment]), gate[segment])

    def gm(self, gate):
        """Transconductance -dId/dVg (S) at gate."""
        slope = np.gradient(self.current, self.gate)
        return -np.interp(gate, self.gate, slope)

    def gds(self, gate):
        """Output conductance (S) at gate, from the runs at vout -/+ step."""
        low = np.interp(gate, self.gate, self.current_low)
        high = np.interp(gate, self.gate, self.current_high)
        return (low - high) / (2 * self.step)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def loop_gain(ratio, gain, gm, gds, divider_conductance):
    """DC loop gain T = beta A gm / (gds + G_div)."""
    return ratio * gain * gm / (gds + divider_conductance)


def output_voltage(feedback, ratio, loop, vout_pass):
    """VOUT from FB and beta, with the output conductance divided by the loop gain.

    vout_pass is the VOUT at which the pass curve was taken.
    """
    ideal = np.asarray(feedback, dtype=float) / ratio
    share = 1 / (1 + 1 / np.asarray(loop, dtype=float))
    return vout_pass + (ideal - vout_pass) * share


def largest_difference(model, reference):
    """Largest |model - reference| over a sweep, and its index."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise ModelError("the model and the transistor sweep have different points")
    difference = np.abs(model - reference)
    if not np.all(np.isfinite(difference)):
        raise ModelError("the model or the transistor sweep holds a value that is not finite")
    index = int(np.argmax(difference))
    return difference[index], index


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def band_power(frequency, density, low, high):
    """Integral of density**2 from low to high (V**2), density in V/rtHz.

    Between points the power density follows a power law, as ngspice
    integrates its own .noise, so both sides of a comparison agree.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(frequency) != len(power):
        raise ModelError("a spectrum needs at least two points of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the spectrum's frequencies do not rise")
    if not (np.isclose(frequency[0], low, rtol=1e-6) and np.isclose(frequency[-1], high, rtol=1e-6)):
        raise ModelError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise ModelError("a noise density is zero, negative or not finite")

    f1, f2 = frequency[:-1], frequency[1:]
    p1, p2 = power[:-1], power[1:]
    ratio = f2 / f1
    exponent = np.log(p2 / p1) / np.log(ratio)
    flicker = np.abs(exponent + 1) < 1e-10
    with np.errstate(divide="ignore", invalid="ignore"):
        general = p1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    segments = np.where(flicker, p1 * f1 * np.log(ratio), general)
    return float(np.sum(segments))


def output_noise(frequency, closed_loop, densities, low, high):
    """RMS output noise (V) of input-referred densities through |closed_loop|."""
    closed_loop = np.abs(np.asarray(closed_loop, dtype=float))
    total = {}
    for name, density in densities.items():
        total[name] = np.sqrt(band_power(frequency, closed_loop * np.asarray(density), low, high))
    combined = np.sqrt(sum(np.asarray(d, dtype=float) ** 2 for d in densities.values()))
    total["total"] = np.sqrt(band_power(frequency, closed_loop * combined, low, high))
    return total
