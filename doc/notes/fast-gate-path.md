# Fast gate path not merged after four attempts

Stage 2 stays class A. A 0.1 to 2 mA load step with 1 us edges still takes
VOUT to 0.966 V and 1.384 V at tt on the extracted core with M9 at L of 2 um
(`signoff run signoff/nevis_rail.toml`, 2026-12-26), so rows
load_step_min_1us and load_step_peak_1us stay on the pending list. Four
structures were simulated on the schematic, on a working copy of stage 2 that
was not committed. Each figure below is from `signoff sim
signoff/nevis_rail.toml loadstep --corner CORNER --at tedge=1u` (or the bench
named) on that copy.

## What the path must do

The droop of 100 pF under a 1 us edge reaches 25 mV about 50 ns into the
edge, so the path has to act within about 30 ns of its threshold. At the
quiescent budget of 2 uA, a sense device runs at a few tenths of a microampere,
and in weak inversion its current only doubles per 25 mV. Every attempt
therefore needed a gain stage whose node charges from that small excess
current, and its latency came out at 30 to 60 ns.

## Attempts

| Attempt | Structure | 1 us min / peak | Why it was dropped |
|---|---|---|---|
| 1 | VOUT coupled through 2 pF onto a weak-inversion PMOS and an NMOS, each biased from a replica by long series devices, expanded by a degenerated diode and sunk or sourced into GATE | 1.102 / 1.283 V at tt | the expansion stayed under 4 uA, far short of the gate's travel over Rd |
| 2 | The same sense nodes into comparators with current-source loads, 46 uA limit, into GATE | 1.158 / 1.209 V at tt | relaxation cycle at ss_cold: the gate swung between 0.35 and 1.0 V and both paths fired in turn, because 46 uA through Rd moved the gate by 0.6 V in a few ns |
| 3 | Comparators into Cd's node dd instead of GATE, sense devices at L = 2 um, bias through 175 kOhm of res_xhigh_po | 1.1446 V at ff_hot / 1.2328 V at ff_rchigh, all five corners met | the overshoot side fought a rising reference: vref_ramp at tt ended more than 100 mV low for 1 and 10 us ramps, with a 2 MHz cycle of both paths; the VIN-referred droop sense fired during a 100 us VIN ramp at ff_hot (1.319 V) until its bias resistance was cut to 175 kOhm |
| 4 | Droop side of attempt 3; overshoot side enabled only while FB is above VREF less about 10 mV, from a PMOS pair with a 0.75 mirror | 1.1447 V at ff_hot / 1.2423 V at ff_rchigh, all five corners met; vref_ramp_peak at most 1.238 V | the load and line DC sweeps no longer converge under the sign-off's simulator settings at ss_cold and ss_rclow (22 of 30 mismatch samples stop at a state with the gate at a rail), and with 8 mV of offset in the enable pair the loop held a 52 mV cycle at ff_hot |

An enable taken from n1 against a slow average of itself (1 MOhm and 2 pF)
was also tried in place of the VOUT coupling. It reached only 1.082 V at tt,
because the NMOS pair's output had to slew 0.5 V from the excess of a 1 uA
tail.

## Findings that stand

- A path that injects into dd settles without ringing at every corner, where
  the same current into GATE starts a relaxation cycle. The jump of I Rd at
  the gate is what breaks it.
- Any sense coupled from VOUT fights a reference ramp, because it cannot tell
  a rising reference from an overshoot. Only a signal that holds VREF, such
  as FB against VREF, can enable the overshoot side.
- A sense referred to VIN needs a bias time constant under about 0.4 us, or
  a 100 us VIN ramp fires it.
- The limiters and loads added to NBIAS slow its charge at wake-up. With
  attempt 3 the wakeup bench at ss_cold gave 9.14 us, against 8.44 us on the
  first cut.

## Pending

load_step_min_1us and load_step_peak_1us stay pending with the class-A
figures. The active-path loop row is not built, because no path was merged.
The next attempt should start from attempt 4 and find why DC convergence
fails with the extra nodes before it is tuned further.
