# EN input bench, first run

## Symptom

The first run of bench/en_input.sp (`signoff sim signoff/nevis_rail.toml
en_input --corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --samples 0 -j 3`,
extracted core) printed every figure without a value, as "en_on_v = ", and
took over four minutes a corner.

## Cause

The deck ran two DC sweeps and two AC points in one control block. Each
analysis opens a new plot, and a vector made by meas or let in one plot is
not found from the next, so the echo at the end substituted nothing, and
the checks that compared the missing vectors with zero did not stop the run.
The sweeps used 1 mV steps, and with EN low nearly every point needed gmin
stepping, because the powered-down core has nodes that only leakage holds.

## Fix

Each result is checked right after its meas, in the plot that made it, and
kept in a string variable for the final echo. The sweeps use 10 mV steps,
and meas interpolates the switching level between points.
