# 20 mA loop margin of 49.3 degrees at ff_hot, 0.1 mA

## Symptom

The first cut of stage2_20ma damped the gate with Rf of about 10.4 kOhm
(res_high_po, w 0.69 um, l 21 um) from dd to VIN and a triode PMOS Mx of
11/0.18 um directly across it, with no series resistor. The loop bench on
the schematic, run in a working configuration with nevis_rail's untrimmed
divider in place of divider_trim and trim_ctrl (`signoff sim CONFIG loop
--corner CORNER --at iload=100u,1m,2m,5m,20m -j 2 --samples 0`), gave the
phase margins below. ff_hot at 0.1 mA missed the 50 degree row, and
ss_rclow at 2 mA fell under it.

| Corner | 0.1 mA | 1 mA | 2 mA | 5 mA | 20 mA |
|---|---|---|---|---|---|
| tt | 54.6 | 55.1 | 53.9 | 59.2 | 86.4 |
| ss_cold | 58.3 | 55.8 | 56.1 | 63.8 | 94.0 |
| ff_hot | 49.3 | 54.8 | 52.3 | 55.3 | 79.4 |
| ss_rclow | 52.1 | 51.1 | 49.9 | 55.9 | 88.6 |
| ff_rchigh | 56.8 | 58.9 | 58.0 | 62.9 | 87.6 |

## Cause

Mx alone gives a conductance proportional to gmp, so the damping resistance
fell like 1/gmp, and the product of Gm2, gmp and the square of the damping
resistance peaked in mid-range and fell at both ends.
At 0.1 mA the crossover (1.23 MHz at ff_hot) sat only about twice above the
Rd Cd zero, which cost about 27 degrees. At 1 to 2 mA the damping stayed too
high, the crossover rose toward the gate pole and the margin thinned there.
At 20 mA the output pole of the pass device lies near the crossover, so that
end had margin to spare.

## Fix

Mx grew to 27/0.18 um with Rx of about 1.3 kOhm in series, so the shunt acts
from lower loads and is capped at heavy load, and Rf grew to about 16 kOhm
(l 33 um) to raise the damping at 0.1 mA. Each step was run in the same
working configuration on the schematic. The second step ran at tt, ff_hot
and ss_rclow only.

| Step | Lowest margin at 0.1 mA | Lowest margin at 1 to 5 mA |
|---|---|---|
| first cut | 49.3 deg (ff_hot) | 49.9 deg (ss_rclow, 2 mA) |
| Mx 27 um with Rx, Rf l 27 um | 51.3 deg (ff_hot) | 56.0 deg (ss_rclow, 2 mA) |
| Rf l 33 um | 54.7 deg (ff_hot, ss_rclow) | 55.3 deg (ss_rclow, 2 mA) |

With divider_trim, trim_ctrl and M10 and M11 at 2/0.35 um, the note on the
pass-gate damping of the 20 mA variant gives the loop at every corner and
load. The lowest margin is 54.3 degrees at ss_rclow, 0.1 mA.
