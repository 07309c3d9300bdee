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
     - M9, an nfet_01v8_lvt of 10/4 um, with 80 kOhm of res_high_po
       degeneration. At ss_cold and 1.62 V, n1 sits at 0.750 V at 0.1 mA
       and 0.717 V at 2 mA (load bench at ss_cold, schematic).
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

The last run of `make crossings` was made on the extracted core, with the
crossings target changed so that a missed row no longer stops the runs after
it. It met every row but the two load-step rows with 1 us edges, which stand
on the pending list. The table gives its thinnest figures.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Row
     - Limit
     - Figure
     - Where
   * - phase_margin
     - at least 50 deg
     - 54.2 deg
     - ff_rchigh, -20 C, 1.62 V, 2 mA
   * - loop_no_conditional
     - at least 0 deg
     - 3.5 deg
     - ss_rclow, 85 C, 1.98 V, 0.1 mA
   * - wakeup
     - at most 10 us
     - 8.33 us
     - ff_rchigh, -20 C, 1.62 V
   * - load_step_min
     - at least 1.14 V
     - 1.1441 V
     - ss_cold, 85 C, 1.98 V
   * - load_step_peak
     - at most 1.26 V
     - 1.245 V
     - ss_cold, 85 C, 1.98 V
   * - load_step_min_1us
     - at least 1.14 V
     - 0.832 V, missed
     - ss_rclow, 85 C, 1.98 V
   * - load_step_peak_1us
     - at most 1.26 V
     - 1.454 V, missed
     - ss_cold, 85 C, 1.98 V
   * - en_pulse_peak
     - at most 1.26 V
     - 1.205 V
     - ss_rclow, 85 C, 1.98 V, 20 ns
   * - uvlo_release_mismatch
     - at most 1.62 V
     - 1.527 V
     - ss_cold, 85 C, 1.98 V, 30 samples

The lowest phase below crossover rose from 2.0 deg on the schematic to
3.5 deg on the extracted core, at the same corner. It stays above 0 at every
crossing, but short of the 20 deg that was aimed for. Raising it needs the
R2 Cd pole moved further up (see S6), which was left for the next revision of
stage 2 together with the fast gate path.

The loop bench was also run at every corner, each at both ends of the
temperature and supply ranges (`signoff sim signoff/nevis_rail.toml loop
--corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --at temp=-20,85 --at
vdd=1.62,1.98`, 40 runs on the schematic). There the thinnest phase margin is
52.2 deg at ff_rchigh, -20 C, 1.98 V and 2 mA, and the lowest phase below
crossover is 2.0 deg at ss_rclow, 85 C, 1.98 V and 0.1 mA.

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
       the schematic, and to 0.981 V at tt on the extracted core.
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
