# 20 mA load sweep missing by 5 to 50 mV

## Symptom

`signoff sim signoff/nevis_rail_20ma.toml load --corner ff_rchigh,ss_cold
--at vdd=1.62 -j 2 --samples 0` on the schematic, with the load bench at
reltol 1e-5 and gmin stepping off, printed an output error of 22.7 mV at
ff_rchigh and 48.2 mV at ss_cold, and load regulation of 24.6 and 48.8 mV.
The limits are 10 mV and 3 mV. A copy of the bench at reltol 1e-4, run the
same way at the five corners and both supplies, gave 21.3 mV at ss_cold and
ff_rchigh, 1.62 V, 11.1 mV at ff_rchigh, 1.98 V, and 5.3 mV at ss_cold,
1.98 V, with 0.54 to 0.67 mV at tt and ff_hot.

## Cause

The wrong points are not operating points of the circuit. At each of them
Newton's method failed and ngspice fell back to a transient operating point,
which ends before the loop has settled. The run logs hold 16 such fallbacks
at ff_rchigh and 3 at ss_cold. At the wrong points FB sat 4 to 10 mV below
VREF, and at the first point of one ss_cold sweep n1 matched its converged
value to within 10 uV, which no converged state of the loop allows. The loop
bench's operating point at the same corner, supply and loads (`signoff sim
signoff/nevis_rail_20ma.toml loop --corner ff_rchigh --at vdd=1.62 --at
iload=100u,1m,2m,5m,20m -j 2 --samples 0`) converged without a fallback and
put VOUT at 1.2013 to 1.2022 V.

A sweep of 0.5 mA steps on the schematic with nevis_rail's untrimmed divider
in place of divider_trim and trim_ctrl showed the same fallbacks, so the trim
logic is not their source. The table gives the fallbacks and the VOUT span
of that sweep at ff_rchigh, 1.62 V, for the options and stage 2 sizes that
were tried.

| Options | Stage 2 | Fallbacks | VOUT span |
|---|---|---|---|
| reltol 1e-4 | M10, M11 2/0.5 um | 0 | 0.94 mV |
| reltol 1e-5, gmin stepping off | M10, M11 2/0.5 um | 11 | 24.0 mV |
| reltol 1e-5 | M10, M11 2/0.5 um | 1 | 19.3 mV |
| reltol 1e-5, gmin stepping off, itl2 500 | M10, M11 2/0.5 um | 5 | 17.2 mV |
| reltol 1e-5, gmin stepping off, rshunt 1e12 | M10, M11 2/0.5 um | 8 | 22.8 mV |
| reltol 1e-5, gmin stepping off | M10, M11 4/0.25 um | 0 | 2.0 mV |
| reltol 1e-5, gmin stepping off | M10, M11 4/0.5 um | 9 | 22.8 mV |
| reltol 1e-5, gmin stepping off | M10, M11 3/0.35 um | 9 | 25.6 mV |

With M10 and M11 at 4/0.25 um the same options still gave 4 fallbacks at
ss_cold and 5 at ss_rclow, both at 1.62 V, so no stage 2 size removed them
at every corner. With divider_trim and trim_ctrl in place, reltol 1e-4
still left 17 fallbacks at ff_rchigh, 1.62 V.

## Fix

None in the circuit, whose operating points regulate. The load bench no
longer sweeps. It runs an operating point at each of eight loads (0.1, 0.2,
0.5, 1, 2, 5, 10 and 20 mA), each started afresh from the bench's nodeset,
and stops with an error when FB - VREF spreads by more than 2 mV over the
eight points. A converged loop moves FB - VREF by half the load regulation,
0.72 mV at ff_rchigh and 1.98 V, against 4 to 10 mV at the wrong points
seen here. `signoff sim signoff/nevis_rail_20ma.toml load --corner
ff_rchigh,ff_hot,ss_rclow,ss_cold,tt -j 6 --samples 0` then converged at
every point without gmin stepping and met every row on the schematic (2.79
mV output error and 1.43 mV regulation at ff_rchigh, 1.98 V).

The noise bench meets the same difficulty at one point. In `signoff run
signoff/nevis_rail_20ma.toml` its operating point at ff_rchigh, 1 mA,
converged only through ngspice's transient fallback, which signoff reports as
a note. The bench now stops with an error when FB is more than 5 mV from
VREF, as the loop bench does. At ff_rchigh FB passed that check, and the
output noise, 82.1 uVrms, was the same to 0.01 uVrms with reltol 1e-5 (whose
operating point fell back too). Both fell back, so that comparison did not
test the fallback. With itl1=300 the operating point at ff_rchigh converges
through gmin stepping with no fallback (`signoff sim
signoff/nevis_rail_20ma.toml noise --corner ff_rchigh -j 1`), and the output
noise there is 81.3 uVrms, 0.8 uVrms under the fallback's figure; the bench
now sets itl1=300 (design note "Load sweep points taken from a transient
fallback at ss corners").
