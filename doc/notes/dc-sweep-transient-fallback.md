# Load sweep points taken from a transient fallback at ss corners

## Symptom

`signoff sim signoff/nevis_rail.toml load --corner C --samples 30 -j 4`,
run on the extracted core for the four corners other than tt to give the
output sigma beside the row, ended at ss_cold with the row not measured:
sample 13 stopped with "VOUT is more than 100 mV from 1.2 V", its sweep
holding 1.137 V at 0.15 mA and 1.074 V at 1.95 mA between points at
1.2013 V. The other three corners printed a sigma, but the run logs of 22 of
the 60 samples at ss_cold and ss_rclow held "Transient op started": 8 at
ss_cold and 14 at ss_rclow. Those samples gave a load regulation of 4.5 to
76.9 mV, and two of them a wrong point at 1 mA, where the sigma is read
(ss_rclow sample 28: -9.71 mV; ss_cold sample 10: -21.5 mV). The sigma
printed at ss_rclow, 2.74 mV, contains such points. The 30 samples of the
sign-off run at tt had no fallback, and neither had ff_hot and ff_rchigh.

## Cause

At tt and the ss corners Newton's method does not converge from one sweep
point to the next at reltol 1e-5, so ngspice steps gmin at every point (39
of 39 points in each tt and ss_cold log). Each gmin step may take only itl2
iterations, 50 by default. Where gmin and source stepping both fail, ngspice
takes a transient operating point, which ends before the loop, with its
100 pF load, has settled: an operating point of sample 13 at 0.1 mA taken
that way put FB at 0.59988 V, against 0.60058 V from gmin stepping. Why the
plain Newton step fails at tt and ss and not at ff is not found.

The failure needs signoff's ngspice start-up settings (the kit's hsa
compatibility mode and one thread) to show: the same deck run without them
converged sample 13 with no fallback.

## Tried

Each on the 22 sample decks that fell back, with signoff's start-up settings:

| Options added to reltol=1e-5 | Samples still falling back | Load regulation |
|---|---|---|
| none | 22 | 4.5 to 76.9 mV |
| gminsteps=100 srcsteps=100 | 22 | unchanged |
| itl2=200 | 0 | 0.18 to 0.30 mV |

Sample 13 alone also converged with itl1=1000 itl2=1000 (the same figures as
itl2=200) and with reltol 1e-4 in place of 1e-5 (output error 1.3346 mV, the
same as at itl2=200).

## Fix

The load and line benches and the model's decks set itl2=200 beside
reltol=1e-5. The load and line benches now also stop with an error when the
second difference of VOUT along the sweep exceeds 1 mV, so a point that did
not converge fails the run instead of entering a figure. A first bound of
50 uV stopped 20 of 30 converged samples at ff_rchigh, whose load curve bends
by up to 0.145 mV between the first points, where VOUT follows the log of
the load; the samples that fell back reached 6.7 mV or more.

Run again with the fix, `signoff sim signoff/nevis_rail.toml load --corner
C --samples 30 -j 4` (signoff's fixed seeds; tt, ss_cold, ff_hot and ss_rclow run
with the first bound, which they passed) gave no fallback in any sample
at any corner, and an output sigma of 2.23 mV at tt (as in the sign-off
run), 2.19 mV at ss_cold, 2.27 mV at ff_hot, 2.18 mV at ss_rclow and
2.34 mV at ff_rchigh. The load regulation of the samples reached 0.32 mV at
ss_cold and 2.96 mV at ff_rchigh, as before the fix at ff_rchigh.

The 20 mA variant's load bench takes separate operating points and checks
FB against VREF (doc/notes/load-20ma-sweep-convergence.md); whether itl2 or
itl1 removes its fallbacks as well has not been tried.
