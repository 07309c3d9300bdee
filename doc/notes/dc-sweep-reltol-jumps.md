# Single-point jumps in the DC load sweep under mismatch

## Symptom

`signoff sim signoff/nevis_rail.toml load --corner tt --samples 100 --seed 7`
on the extracted core, with the load bench at ngspice's default reltol of
1e-3, gave three samples whose VOUT against load had a single point off the
curve: sample 29 by -0.79 mV at 0.9 mA, sample 1 by +0.22 mV at 1.2 mA and
sample 8 by +0.08 mV at 1.25 mA. The neighbours of each point lay on a smooth
line within 0.01 mV. The design review of the drawn core had seen the same in
one sample at 1 mA (0.34 mV), where such a point enters the output sigma.

## Cause

At reltol 1e-3 a DC sweep point can stop within the convergence tolerance
of a solution that is some tenths of a millivolt off on VOUT, which is a
millivolt-level figure on a 1.2 V node.

## Fix

The three sample decks of that run were run again with `.options reltol` of
1e-4, 1e-5 and 1e-6. From 1e-4 on, the largest second difference along each
sweep fell to 0.011 mV or less, with no point off the curve, in about the
same run time (48 to 67 s a sample). The output-accuracy decks (load.sp,
line.sp and the model's block and regulator decks) now set reltol=1e-5.
