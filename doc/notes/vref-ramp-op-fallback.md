# Operating point of the VREF ramp from a transient fallback at ff

## Symptom

After M9 went to L of 2 um, `signoff run signoff/nevis_rail.toml` noted that
bench vref_ramp took an operating point from ngspice's transient fallback.
The run logs showed dynamic gmin stepping, true gmin stepping and source
stepping failing in all eight runs at ff_hot and ff_rchigh, and none at the
other corners. The same bench on the core with M9 at 4 um had no fallback.
The row still held (1.2012 V against 1.26 V).

## Cause

The deck starts with VREF at 0 V, EN high and the undervoltage detector
released, so the first stage sits outside its range with both inputs near
VSS and the loop has no regulating state to converge to. At ff the Newton
iterations of each gmin and source step ran out at ngspice's default of 100.
Why the shorter M9 moved the ff runs over that count was not traced.

## Fix

The deck sets itl1=500. `signoff sim signoff/nevis_rail.toml vref_ramp
--samples 0 -j 7` then ran all 20 cases with no fallback, and the peaks were
those of the fallback runs to the fifth digit (1.2012 V at ff_rchigh).
