# Loop phase below -180 degrees at ss, low passives, 85 C, 1.98 V, 0.1 mA

## Symptom

`make crossings` stopped at bench loop with ss_rclow at 85 C and 1.98 V: on
the schematic, min_phase_below_crossover_deg was -3.58 at 0.1 mA, so row
loop_no_conditional (at least 0 degrees) was missed and the loop was
conditionally stable. At the corner's own -20 C and 1.62 V the same figure
was 6.67 degrees, and at ss_cold with 85 C and 1.98 V it was 1.97 degrees.
The 2 mA phase margin was thinnest at -20 C and 1.98 V at every corner,
50.1 degrees at ff_rchigh.

## Cause

This is the dip of the note on the phase below -180 degrees at ff_hot,
0.1 mA. Low resistors and capacitors lower Rc, Rd and Cd together, which
removes lift near the dip, and the high supply raises the output resistance
of M11 and M12 and so moves the R2 Cd pole down. Rc and the 2 mA margin pull
in opposite directions, so Rc alone cannot clear both.

## Attempts

Each line is bench loop on the schematic at the five corners of the sign-off
configuration, each at -20 and 85 C and at 1.62 and 1.98 V, at 0.1 and 2 mA
(40 runs), in a scratch copy of the cells. The columns give the lowest
figure of the 40 runs.

| change                             | lowest phase below crossover | lowest phase margin |
|------------------------------------|------------------------------|---------------------|
| none (M10, M11 at L = 0.5 um)      | -3.58 deg                    | 50.1 deg            |
| Rc of l = 30 um, up from 25        | -2.55 deg                    | 45.7 deg            |
| Rc of l = 20 um                    | -4.64 deg                    | 54.6 deg            |
| Cd of 130 x 130 um                 | -3.03 deg                    | 50.4 deg            |
| M10, M11 at L = 0.35 um            | -0.86 deg                    | 51.9 deg            |
| M10, M11 at L = 0.25 um            | 2.03 deg                     | 52.2 deg            |
| M10, M11 at L = 0.25 um, Rc l = 28 | 2.68 deg                     | 49.6 deg            |
| M10, M11 at L = 0.18 um            | 8.24 deg                     | 46.6 deg            |

## Fix

M10 and M11 are now at L = 0.25 um. The lowest phase below crossover is at
ss_rclow, 85 C, 1.98 V and 0.1 mA, and the lowest margin at ff_rchigh,
-20 C, 1.98 V and 2 mA. The lower R2 costs DC gain: load regulation at
ff_rchigh rose from 0.61 to 1.18 mV, and the load-step rows at ff_rchigh
now print 1.1435 V and 1.250 V against 1.14 and 1.26 V (benches load and
loadstep on the schematic, each run as `signoff sim signoff/nevis_rail.toml
BENCH --corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --samples 0`). Both
margins stay thin, and a loop that clears both by more needs a change of
structure, for example a minimum load inside the macro, which would spend
quiescent current.
