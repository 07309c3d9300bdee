# Trim register missed a load at ff_hot in ngspice

## Symptom

The synthesised trim logic (circuit/trim_ctrl.spice, kit cells as
transistors) was run alone in a transient that releases RST_N and then loads
every code from 0 to 31 in turn, each TRIM bit and TRIM_LOAD driven at VIN
level through 1 kOhm with 5 ns edges, `tran 1n 6.8u` at the default reltol of
1e-3. At tt and ss_cold every code loaded. At ff_hot (1.98 V, 85 C) the
register took code 0 and then held it, so 62 tap selects differed from the
code over the run. Every figure here comes from the schematic (`signoff sim`
of that testbench at each corner, samples 0).

## Cause

The kit's flip-flops were not at fault. A 1 us cut of the same run at ff_hot
missed the load with 1 ns steps and loaded correctly with 0.5 ns or 0.2 ns
steps, with `method=gear`, with trtol = 1 and with reltol = 1e-4. At reltol
1e-3 the step control lets one time step straddle the hand-over from the
master to the slave latch, and the solution settles on the old state.

## Fix

Every deck that clocks the trim register sets reltol = 1e-4. The trim span
bench (bench/trim_span_20ma.sp) also reads the selected tap and its neighbours
after each load and stops with an error when the loaded code is not the one
driven, so a missed load can never pass as a small span. With reltol = 1e-4
the testbench loaded all 32 codes at tt, ss_cold, ff_hot, ss_rclow and
ff_rchigh with every select within 0.03 % of its rail.
