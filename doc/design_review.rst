===============================
nevis-rail design review record
===============================

1 Scope
=======

The plan was reviewed by reading alone, against the specification and its
locked limits, before any circuit was drawn. Two passes were made, the second
on the fixes of the first. A later reading of the plan added two cases on load
steps and supply ramps. Each finding below names the failing case, its
severity, the fix that was taken and the row or run that now covers it.

2 Findings
==========

The table lists every finding in the order in which it was raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A pfet_01v8 input pair leaves the tail in triode at 1.62 V, tt and
       ss_cold.
     - serious
     - pfet_01v8_lvt pair, 60/4 um a device, wells at the common source.
     - rows psrr_1k and vout_every_corner at 1.62 V; the load bench prints
       the tail VSD at 0.1 and 2 mA.
   * - S2
     - n1 rises above the window that keeps stage 1 in gain at ss_cold.
     - serious
     - M9, an nfet_01v8_lvt of 10/2 um, with 80 kOhm of res_high_po
       degeneration. At ss_cold and 1.62 V, n1 sits at 0.738 V at 0.1 mA
       and 0.708 V at 2 mA (load bench at ss_cold, extracted core).
     - the load bench prints n1 at 0.1 and 2 mA; rows vout_every_corner and
       load_regulation.
   * - S3
     - A gate resistance made of output resistance breaks the current budget
       at 0.1 mA.
     - serious
     - R2 stays high at DC, and Rd in series with Cd to VIN sets the gate
       impedance at high frequency.
     - row phase_margin at 0.1 and 2 mA; row loop_no_conditional; row
       quiescent_current at the worst of three loads.
   * - S4
     - A1 of 60 dB is out of reach for an uncascoded input device at
       ss_cold, 1.62 V.
     - serious
     - A1 budgeted from the kit's output conductance at the real VSD;
       cascoded mirror load and stage 2 DC gain.
     - rows load_regulation and psrr_1k at ss_cold; the loop bench prints
       the DC loop gain.
   * - S5
     - A re-enable with charge left on VOUT overshoots towards VIN.
     - serious
     - n1 is tied to VOUT in power-down and M9's source is opened.
     - rows wakeup and en_pulse_peak (EN low for 20 ns to 5 us at every
       corner).
   * - S6
     - The phase dips below -180 degrees at 0.1 mA with a current-sink
       load.
     - serious
     - Loop designed and measured with current-sink loads. Cd 29 pF and
       Rc near 12 kOhm, with M10 and M11 at L of 0.25 um to raise the
       R2 Cd pole.
     - rows phase_margin and loop_no_conditional at every corner.
   * - S7
     - The opened IBIAS pin charges to VIN and kicks VOUT on a rising EN.
     - serious
     - The IBIAS switch closes first and the clamps release after a
       transistor-level delay in the EN buffer.
     - row wakeup, whose bench starts after 3 us of power-down and prints
       the peak VOUT; bench bias prints the NBIAS peak at wake-up.
   * - S8
     - PSRR at 1 kHz relies on stage 2 gain that is lost when M12 leaves
       saturation at ss_cold.
     - serious
     - The pass device is wide enough to hold the gate near 0.39 V at 2 mA,
       1.62 V, ss_cold, where M12's VDS of 0.387 V stands well above its
       VDSAT of 0.063 V (psrr bench at ss_cold, schematic).
     - row psrr_1k at ss_cold; the psrr bench prints M12's VDS.
   * - S9
     - The shutdown bench counted the bias mirror's reference leg.
     - serious
     - The current is read through a 0 V source feeding only the macro's VIN
       pin and the mirror's output device.
     - rows shutdown_current and quiescent_current.
   * - M1
     - The stability table did not close on its own bounds at ff_hot.
     - minor
     - Values replaced with Tian measurements of the first cut.
     - row phase_margin at ff_hot.
   * - M2
     - The right-half-plane zero was placed above 1 GHz.
     - minor
     - Rc set from the Tian plot.
     - row phase_margin.
   * - M3
     - Shorting IBIAS in power-down wastes the external current.
     - minor
     - IBIAS is opened in power-down, and the bench feeds it from VIN.
     - row shutdown_current.
   * - M4
     - A smaller pass device lowers gmp at 0.1 mA.
     - minor
     - The fallback was dropped.
     - row phase_margin at 0.1 mA.
   * - M5
     - The divider and the input pair's gate capacitance put a pole near
       0.5 MHz into the outer path.
     - minor
     - 1.35 pF of MIM across the upper divider half cancels it.
     - row phase_margin.
   * - R1
     - A load step inside 0.1 to 2 mA collapses VOUT, and no row looks at
       it.
     - serious
     - Bench loadstep added, with both directions of the step and the edge
       time as a parameter. Steps with 10 us edges hold; faster edges need
       a fast gate path that is not built.
     - rows load_step_min and load_step_peak at 10 us edges; faster edges
       on the pending list; see section 3.
   * - R2
     - A VIN ramp with EN high drives VOUT past 1.26 V.
     - serious
     - An undervoltage detector, a comparator of a resistor ratio of VIN
       against VREF, holds the power-down clamps until VIN passes 1.51 V;
       see section 3.
     - rows vin_ramp_peak (ramps of 1 us to 1 ms at every corner),
       uvlo_release and uvlo_release_mismatch.

3 Second-review cases
=====================

Both cases were run on the first-cut schematic.

R1, load step. Bench loadstep steps the load from 0.1 to 2 mA and back, with
the edge time as a parameter. With 10 us edges the lowest VOUT is 1.1435 V and
the highest 1.250 V, both at ff_rchigh, and rows load_step_min (at least
1.14 V) and load_step_peak (at most 1.26 V) hold them at every corner. With
2 us edges VOUT falls to 1.035 V and peaks at 1.375 V at ff_rchigh, and with
1 us edges it falls to 0.840 V at ff_hot, as the review foresaw: the gate moves only at the stage 2 sink
current over Cd. The case stays open as load_step_fast_edge on the pending
list until a fast gate path is built, and the datasheet will state 10 us as
the fastest load edge held until then. The design note on the load-step
collapse at fast edges records the runs.

R2, VIN ramp with EN high. Bench vin_ramp ramps VIN from 0 V with EN tied to
VIN and a 0.1 mA load. Without a detector, VOUT peaked at 1.273 V with a
300 us ramp at ff_hot, and at 1.233 to 1.239 V with a 1 ms ramp at tt and
ff_hot: the loop sat in dropout with n1 near VSS, as the review foresaw. The
undervoltage detector now acts as EN low until VIN passes 1.51 V, and the
peak is 1.2001 to 1.2029 V for ramps of 1 us to 1 ms at the five corners of
the sign-off run. A first detector, whose trip followed the transistor thresholds and
the sheet resistance, did not release at 1.62 V with slow transistors and low
passives at -20 C. The present one compares a resistor ratio of VIN with VREF,
its rising trip stays within 1.5068 to 1.5082 V at every corner and 1.4909 to
1.5233 V over 30 mismatch samples, and the sign-off configuration now holds
the crossing corners ss_rclow and ff_rchigh. The design notes on the VIN ramp
overshoot and on the passive crossing record the runs.

4 Crossings of the ranges
=========================

The sign-off configuration holds five corners: tt, ss_cold and ff_hot, and
the crossings of passives against transistors, ss_rclow (ss, low R and C,
1.62 V, -20 C) and ff_rchigh (ff, high R and C, 1.98 V, 85 C). `make
crossings` runs the shortest bench of each block, outside CI, with each of the
four outer corners at the other end of the temperature and supply ranges from
its own. Two design failures were found there and fixed: the first
undervoltage detector did not release at ss_rclow, and the loop was
conditionally stable at 0.1 mA at ss_rclow, 85 C and 1.98 V. The design notes
on the passive crossing and on the light-load loop at the passive crossing
record them.

The last run of `make crossings` was made on the extracted core with M9 at
L of 2 um. It met every row but the two load-step rows with 1 us edges,
which stand on the pending list. The table gives its thinnest figures.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Row
     - Limit
     - Figure
     - Where
   * - phase_margin
     - at least 50 deg
     - 58.2 deg
     - ss_rclow, 85 C, 1.98 V, 0.1 mA
   * - loop_no_conditional
     - at least 0 deg
     - 2.8 deg
     - ss_rclow, 85 C, 1.98 V, 0.1 mA
   * - wakeup
     - at most 10 us
     - 8.67 us
     - ff_rchigh, -20 C, 1.62 V
   * - load_step_min
     - at least 1.14 V
     - 1.1450 V
     - ss_cold, 85 C, 1.98 V
   * - load_step_peak
     - at most 1.26 V
     - 1.2424 V
     - ss_cold, 85 C, 1.98 V
   * - load_step_min_1us
     - at least 1.14 V
     - 0.720 V, missed
     - ss_rclow, 85 C, 1.98 V
   * - load_step_peak_1us
     - at most 1.26 V
     - 1.438 V, missed
     - ss_cold, 85 C, 1.98 V
   * - en_pulse_peak
     - at most 1.26 V
     - 1.2005 V
     - ss_cold, 85 C, 1.98 V, every pulse
   * - uvlo_release_mismatch
     - at most 1.62 V
     - 1.527 V
     - ss_cold, 85 C, 1.98 V, 30 samples

The lowest phase below crossover stays above 0 at every crossing, but short
of the 20 deg that was aimed for. Raising it needs the R2 Cd pole moved
further up (see S6), which was left for the next revision of stage 2
together with the fast gate path.

`make loop-crossings` runs the loop bench on the extracted core at every
crossing of tt, ss and ff with low, typical and high passives, each at both
ends of the temperature and supply ranges, at 0.1 and 2 mA (72 runs). Its
last run gave a thinnest phase margin of 58.2 deg at ss with low R and C,
85 C, 1.98 V and 0.1 mA, and of 59.5 deg at 2 mA, at ff with high R and C,
-20 C and 1.98 V. The lowest phase below crossover is 2.8 deg, at ss with
low R and C, 85 C, 1.98 V and 0.1 mA. Rows phase_margin_ff_cold and
loop_no_conditional_ss_hot hold these two cases in the sign-off.

5 Revision 2 findings
=====================

The first cut was reviewed again after it met every row on the schematic.
The table lists the five findings of that review with the runs that now cover
them. The figures come from `signoff sim` runs of the named bench on the
extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - V1
     - Stage 2 is class A and slews the gate at its 8 uA sink into Cd. A
       0.1 to 2 mA step with 1 us edges took VOUT to 0.84 V at ff_hot on
       the schematic, and to 0.966 V at tt on the extracted core with M9
       at L of 2 um (sign-off run of 2026-12-26).
     - A fast gate path was designed in four attempts on the schematic.
       None was merged, because each broke another row or the DC
       convergence of the sweeps. The fast gate path note gives the figures.
     - rows load_step_min_1us and load_step_peak_1us at every corner, on
       the pending list; the 10 us rows are kept.
   * - V2
     - A path that waits for a 25 mV error and then takes 50 ns ends 64 to
       114 mV low under a 1 us edge.
     - The attempts were judged by their 1 us figures at every corner. The
       best reached 1.1447 V with a latency of 30 to 60 ns.
     - rows load_step_min_1us and load_step_peak_1us.
   * - V3
     - A fixed boost of ten times the sink moves the gate by about 1 V and
       can relax into oscillation.
     - Seen in attempt 2, whose 46 uA into GATE cycled at ss_cold. Current
       into Cd's node instead settled at every corner.
     - row load_step_ripple (peak-to-peak VOUT over 10 us before each edge
       and at the end, at most 1 mV, 10 and 1 us edges); settling after
       each step direction is printed by the loadstep bench.
   * - V4
     - A trigger from M10's diode node fires at every wake-up.
     - Every attempt was armed from M9's current and reset by EN low. The
       sense was coupled from VOUT, so it did not see M9 start cut off.
     - rows vin_ramp_peak, en_pulse_peak and wakeup; the attempts met them
       at tt, ss_cold and ff_hot once the VIN-referred bias was shortened.
   * - V5
     - The kit's first MIM terminal is the top plate, and the netlists
       named VOUT first.
     - `xcc cm VOUT` in compensation and `xcf FB VOUT` in the divider. The
       loop bench at tt gave the same phase margins before and after.
     - LVS of ea_core in `signoff run signoff/ea_core.toml`, which matches.

A reference that starts after the supply with EN high was also reviewed.
Bench vref_ramp ramps VREF from 0 to 0.6 V in 1 us to 1 ms, and row
vref_ramp_peak holds VOUT under 1.26 V at every corner.

6 Revision 3 findings, the drawn core
=====================================

The drawn core, the model and the datasheet were reviewed again after the
core's first sign-off. The table lists the five findings on nevis_rail with
the runs that now cover them. Every figure comes from the extracted core
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Stage 1's mirror returned to VSS through a local-interconnect tap of
       about 3.4 kOhm, joined at one end. With wire resistance extracted,
       VOUT at tt and 1 mA moved by 2.6 mV.
     - A metal 2 strap under every mirror source, about 2.7 Ohm end to end,
       joined to VSS at both ends (design note "Stage 1 mirror return and
       the NBIAS reference row").
     - `make wire-resistance`, outside CI, section 6.1.
   * - W2
     - The output sigma and the yield rested on one draw of 30 samples, the
       model drew offset and ratio as independent normals, and single DC
       sweep points jumped by tenths of a millivolt.
     - reltol=1e-5 in the output-accuracy decks; sigma over 100 samples of
       two seeds with chi-square intervals; joint draws of offset and ratio;
       the yield given as a Clopper-Pearson lower bound.
     - row output_sigma, the runs of section 6.2, `make sigma` and `make
       yield`, and the model's tests.
   * - W3
     - The model's agreement row passed a model that returns a constant,
       and its tests used a ratio of 0.5 and a reference of 0.6.
     - Row model_every_sample: the model built from each of 30 mismatch
       samples' own block runs, against the same sample's transistors, at
       most 0.1 mV. Tests with unequal values and one end-to-end test of
       the model bench on blocks with known answers.
     - row model_every_sample and tests/test_model.py, section 6.3.
   * - W4
     - The datasheet left out dropout, wide-band supply rejection, the VREF
       kick at wake-up, EN levels and capacitance, absolute maximum ratings,
       total accuracy, load regulation under mismatch, and named the bench's
       bias source as part of the macro's noise.
     - Datasheet sections added from named runs (section 6.4).
     - the datasheet, read against its runs.
   * - W5
     - Phase margin 49.6 deg at ff, high R and C, 1.98 V, -20 C, 2 mA.
     - M9 at L of 2 um halves n1's gate capacitance behind Rc: 59.5 deg.
     - rows phase_margin_ff_cold and loop_no_conditional_ss_hot; `make
       loop-crossings`.

6.1 Wire resistance of the core
-------------------------------

`make wire-resistance` copies signoff/nevis_rail.toml with parasitics "rc"
for ea_core and runs the load bench on it at tt (1.8 V) and ff_hot (1.98 V),
side by side with `--samples 0 -j 1`, and then at the same points on the
capacitance-only extraction. The table gives VOUT - 1.2 V at 1 mA from its
run of 2026-12-26, with the strap drawn and M9 at L of 2 um.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - Capacitance only
     - With wire resistance
     - Difference
   * - tt, 1.8 V
     - -0.009 mV
     - -0.002 mV
     - +0.007 mV
   * - ff_hot, 1.98 V
     - -0.437 mV
     - -0.427 mV
     - +0.010 mV

Before the strap the design review's run of the same comparison gave +0.33
and -2.24 mV at tt. The largest output error over the load sweep moved by
0.008 mV at tt and 0.009 mV at ff_hot, and the load regulation by 0.001 and
0.003 mV.

6.2 Output sigma and yield
--------------------------

The output-accuracy decks (load, line and the model's block and regulator
decks) now set reltol=1e-5. At the default 1e-3 three of 100 samples of
seed 7 had a single sweep point off the curve by 0.08 to 0.79 mV; at 1e-4
and tighter none had, and the run time did not change (design note
"Single-point jumps in the DC load sweep under mismatch"). The sigma was then recorded over
100 samples of each of two seeds, `signoff sim signoff/nevis_rail.toml load
--corner tt --samples 100 --seed S -j 3 --out build/work/repair/sigmaS` for
S = 7 and 11, beside the 30 samples of row output_sigma, which stays as it
is. `python3 -m model.statistics` gives each sigma with its two-sided 95 %
chi-square interval, and `make sigma` repeats both runs.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 24 18

   * - Samples
     - Mean
     - Sigma
     - 95 % interval
     - Skewness
   * - 30, row output_sigma
     - -0.48 mV
     - 1.92 mV
     - 1.53 to 2.58 mV
     - +0.90
   * - 100, seed 7
     - +0.12 mV
     - 2.66 mV
     - 2.34 to 3.10 mV
     - -0.07
   * - 100, seed 11
     - +0.25 mV
     - 2.57 mV
     - 2.26 to 2.98 mV
     - +0.33
   * - 200, both seeds
     - +0.19 mV
     - 2.61 mV
     - 2.38 to 2.90 mV
     - +0.11

A change of the drawn core changes each device's draw, because the
extraction numbers the devices anew, so these seeds need not repeat the
samples of the review. The table is from `make sigma` on 2026-12-26, with
M9 at L of 2 um. The intervals of both seeds hold the pooled sigma of
2.61 mV. The 30 samples of the row give 1.92 mV (sign-off run of the same
day), whose interval ends at 2.58 mV, just under the pooled figure. All 200
samples of the two seeds stay within 6.94 mV of 1.2 V at every load, so the
yield within 1 % at tt is at least 98.5 % at 95 % confidence (one-sided
Clopper-Pearson bound of 200 good in 200).

The output sigma at the four other corners, 30 samples each (`signoff sim
signoff/nevis_rail.toml load --corner C --samples 30 -j 4`), first came out
wrong at the ss corners: 22 of their 60 samples took one or more sweep
points from ngspice's transient fallback, which ends before the loop
settles, and one ss_cold sample stopped the run. The load and line benches
and the model's decks now allow each gmin step 200 iterations (itl2=200),
which removed every fallback, and the load and line benches stop when the
second difference of VOUT along the sweep exceeds 1 mV (design note "Load
sweep points taken from a transient fallback at ss corners"). With M9 at L
of 2 um the sigma is 1.87 mV at ss_cold, 1.93 mV at ff_hot, 1.88 mV at
ss_rclow and 1.91 mV at ff_rchigh, beside 1.92 mV at tt. None of the run
logs of those 120 samples, of the row's 30 samples at tt in the sign-off run
and of the 200 samples of `make sigma` holds "Transient op started", no
sample stopped, and the load regulation of the 200 spans 0.22 to 0.48 mV.

The model's Monte Carlo now takes the offset and the ratio of the 30-sample
model run as pairs, as deviations from the tt run without mismatch, and
resamples the pairs with a normal kernel of their own covariance, so the
draws keep the correlation and the mean of the samples. The yield is stated
as the Clopper-Pearson lower bound from the count of samples inside each
band at each corner, and the share of draws is kept only as a point
estimate. The model's tests check that the draws keep the mean, covariance,
correlation and sign of skew of a skewed, correlated set of pairs.

6.3 A model row that can fail
-----------------------------

Row model_every_sample of signoff/nevis_rail.toml holds the model bench's
error_mv to at most 0.1 mV in each of 30 mismatch samples at tt. In each
sample the bench builds the model from that sample's own block runs (the
core and the divider inside the split top cell, so they draw the same
deviations as the whole regulator) and compares it with the same sample's
transistor load sweep. The transistors' own load regulation is 0.24 mV or
more in every sample (0.241 mV the least of the load bench's 30 samples at
tt in the sign-off run of 2026-12-26), so a model that returns any constant
misses by at least half of it, 0.12 mV, in every sample, and one that
ignores the sample's offset misses by millivolts. The same sign-off run met
the row with 0.009 to 0.023 mV over the 30 samples (largest in sample 2),
against 0.012 mV without mismatch.

The model's tests now use a divider ratio of 299/600 and other values off
0.5, a reference of 0.6012 V, five corners with distinct systematic figures
in the yield test, a noise density falling as 1/f in voltage (f^-2 in power)
and one with a corner, and the chi-square and Clopper-Pearson bounds
against known values. One test runs every deck of the model bench end to end
in ngspice on blocks with known answers (tests/cases/model_kit.spice and
model_netlist.spice): an ideal core with 1.3 mV of offset and a gain of
1500, a square-law pass device and a 301 kOhm over 299 kOhm divider. It
checks the ratio, the divider current, the core gain, the reference gate
voltage, the offset, VOUT at 1 mA against a bisection of the same
equations, and the thermal noise of the core's 10 kOhm and of the divider
through 1/beta.

6.4 What an integrator needs
----------------------------

The datasheet now gives each item below from a named run on the extracted
core, last repeated on 2026-12-26 with M9 at L of 2 um. The new decks bench/dropout.sp and
bench/en_input.sp are listed in signoff/nevis_rail.toml without rows, and
the psrr and wakeup decks print the weakest point of the wide sweep and the
VREF kick beside their rows' figures.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Item
     - Figure
     - Run
   * - Dropout
     - 1 % low at VIN 1.431 to 1.433 V as delivered, where the undervoltage
       detector trips; at 2 mA 1.288 to 1.337 V for the loop alone (0.10 to
       0.15 V of dropout)
     - dropout bench, tt, ss_cold and ff_hot, 0.1, 1 and 2 mA
   * - Supply rejection to 100 MHz
     - weakest -8.5 dB at 10.0 MHz (ss_cold, 2 mA); weaker than -20 dB from
       0.2 to 40 MHz at 2 mA
     - psrr bench, five corners, 0.1 and 2 mA, VIN 1.62 V
   * - VREF kick at wake-up, 50 kOhm source
     - +37 to +50 mV and -9 to -19 mV at 1 mA
     - wakeup bench, five corners
   * - EN input
     - switching level 0.655 to 0.785 V (0.40 VIN), no hysteresis, no DC
       current in the models, 6.8 to 11.1 fF; VIH 0.7 VIN and VIL 0.3 VIN
     - en_input bench, five corners
   * - Absolute maximum ratings
     - from the kit's 1.95 V model range of the 1.8 V devices, which the
       specified 1.98 V exceeds by 30 mV
     - none, taken from the kit's documentation
   * - Total accuracy
     - 7.97 mV (0.66 %) over corners, VIN, load and 200 mismatch samples;
       at least 98.5 % of parts at 95 % confidence
     - load bench, 200 samples at tt and each corner without mismatch
   * - Load regulation under mismatch
     - 0.22 to 0.48 mV over 200 samples at tt; 0.61 to 2.24 mV over
       30 samples at ff_rchigh, against the 3 mV row held without mismatch
     - load bench samples
   * - Noise split
     - the bench's IBIAS source, outside the macro, adds 14.0 of
       66.7 uVrms at tt; the macro's own share is 65.2 uVrms
     - model bench at tt

Left open: dropout was run at tt, ss_cold and ff_hot only; the EN levels,
the VREF kick and the dropout were not run under mismatch. The
datasheet's curves (`make curves`) were drawn again on 2026-12-26 on the
core with M9 at L of 2 um, the histogram against the `make yield` summary
of the same day, whose table and bounds repeat those of datasheet section 9.
The main table of datasheet section 4 and its per-corner table come from
the sign-off run of the same day and from per-corner runs. Load regulation
under mismatch at ff_rchigh reached 2.24 mV at most in 30 samples, against
the 3 mV that row load_regulation holds without mismatch.

7 Revision 3 findings, the 20 mA variant
========================================

The plan of the trimmed 20 mA variant, nevis_rail_20ma, was broken by
reading and hand calculation before its circuits were written. The table
lists the three findings with the fix that was built and the row or run that
covers each. Every figure comes from the schematic of the variant, with the
trim logic as the synthesised netlist of the kit's cells, from `signoff sim
signoff/nevis_rail_20ma.toml BENCH --corner C --samples 0`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - T1
     - A fixed Rd and Cd cannot damp the local Miller loop over a 200:1
       load range with a gate ten times heavier. p2 at most p3/3 at 20 mA
       and the Rd Cd zero under the 0.1 mA crossover need Cd of 110 to
       360 pF, whose slew at under 18 uA of class-A sink would put wake-up
       past 12.5 us at ss_cold.
     - Cd (16 MIM units, 29 pF) runs from the gate to a node dd, and the
       damping resistance from dd to VIN is Rf (16 kOhm) in parallel with
       a triode PMOS Mx in series with Rx (1.3 kOhm). Mx sits at VIN with
       its gate on GATE, so its conductance follows the pass device's, and
       the damping falls from 10.5 kOhm at 0.1 mA to 1.6 kOhm at 20 mA at
       tt with no bias current. The structure and its loop over the load
       range are in the design note on the pass-gate damping.
     - row phase_margin at 0.1 and 20 mA and row loop_no_conditional at
       every corner (lowest 54.3 deg, ss_rclow, 0.1 mA); the loop at 0.1,
       1, 2, 5 and 20 mA at the five corners, recorded in the note; row
       wakeup at every corner, 5.41 to 7.19 us at 1 mA into 1.2 kOhm,
       ss_cold under its 8 us target.
   * - T2
     - The quiescent budget closed at 34.9 uA against 35 uA, because the
       shared blocks draw 14.9 uA and not 13.5 uA.
     - Stage 2 sinks 12 NBIAS units through a 1:6 mirror, 14.9 uA at tt
       and 0.1 mA and 14.1 uA at 20 mA, under its 17 uA budget. The
       damping draws no current.
     - row quiescent_current; bench quiescent prints each block's VIN
       current at 0.1, 1 and 20 mA (28.8 uA in all at tt and 0.1 mA).
   * - T3
     - 31 steps of 250 Ohm left 15 steps on one side of code 16, +15.8 and
       -14.5 mV, and no row loaded an end code through the gates.
     - Ladder units of 5.73 by 3.40 um res_high_po, about 265 Ohm, with
       code 0 at the top tap so the 16-step side lowers VOUT; a unit with
       no switch under tap 31 puts code 16 at the midpoint. One NMOS
       switch of 1/0.15 um per tap, 1.9 kOhm on at tt and 5.9 kOhm at
       ss_cold. The trim_span bench loads codes 0 and 31 with TRIM_LOAD
       edges and RST_N high.
     - rows trim_span_down and trim_span_up at every corner (at least
       16.14 and 15.54 mV); row vout_trimmed over 30 samples at tt.

The minor points were taken as follows. A ladder step is sized against the
307 kOhm under code 16, 1.02 to 1.03 mV a step at tt (bench trim over 30
samples). The heads of the 5.73 um units
are under a quarter of a unit, so the end codes drift by under 1 % of the
span from -20 to 85 C. The configuration runs ss_rclow and ff_rchigh from the
start. n1 stays between 0.35 and 0.9 V at ss_cold and 1.62 V, at 0.763 V at
0.1 mA and 0.731 V at 20 mA (bench load). The logic's fast view is at
1.95 V, under VIN's 1.98 V, and its slack is still to be measured with the
flow's place and route.
