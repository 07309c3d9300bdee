# Phase margin of 49.6 degrees at ff, high R and C, 1.98 V, -20 C

## Symptom

The loop bench on the extracted core at ff with high resistors and
capacitors, VIN 1.98 V and -20 C gave a phase margin of 49.6 degrees at
2 mA, crossing unity at 10.3 MHz with 9.2 dB of gain margin, against the
specification's 50 degrees. This is ff_rchigh moved to the cold end of the
temperature range. The same case on the schematic core gave 52.1 degrees,
and ff_rchigh at its own 85 C gave 55.3 degrees on the extracted core, so
the sign-off corners and the earlier crossing runs had passed it.

`signoff sim signoff/nevis_rail.toml loop --corner ff_rchigh` with
row phase_margin_ff_cold (VIN 1.98 V, -20 C, 0.1 and 2 mA) printed
49.64 degrees, missed, before the repair. The loop at every crossing of tt,
ss and ff with low, typical and high passives, both ends of supply and
temperature, and 0.1 and 2 mA (72 runs, the command of `make
loop-crossings`) missed only this case.

## Cause

At 2 mA the crossover near 10 MHz is set by the local loop from VOUT through
Cc and Rc to n1, stage 2, the pass gate and the pass device. n1's
capacitance sits behind Rc and adds a pole inside that loop, and most of it
was M9's gate, 10/4 um or 40 um2. Cold, fast transistors and a high supply
raise the loop's gain at 10 MHz, and high passives raise Rc and Rd, so the
crossover climbed towards that pole. The drawn core adds n1's wire
capacitance, about 35 fF in all and a third of it to VSS, which took the
last 2.5 degrees.

## Attempts

Each line below changes one value in Magic's extraction of the core, in a
scratch copy, and runs the loop bench at the failing case (2 mA) and at the
case with the lowest phase below crossover (ss with low R and C, 1.98 V,
85 C, 0.1 mA). The last line is the drawn repair.

| Change | Phase margin, failing case | Lowest phase below crossover |
|---|---|---|
| none | 49.6 deg | 2.74 deg |
| Rd of l = 22 um, down from 25 | 54.7 deg | 1.58 deg |
| Rd of l = 20 um | 58.1 deg | 0.78 deg |
| Rc of l = 22 um, down from 25 | 52.4 deg | 2.07 deg |
| Rs of l = 200 um, up from 168 | 55.8 deg | 2.86 deg |
| M9 of 5/2 um a finger, same W/L as 10/4 at a quarter of the area | 63.6 deg | 2.93 deg |
| M9 of 5/2 um a finger, 10/2 in all | 59.3 deg | 2.78 deg |
| M9 of 10/2 um, drawn and extracted | 59.5 deg | 2.78 deg |

A smaller Rd or Rc lowers the loop gain near 10 MHz but spends the lift
that holds the phase dip at 0.1 mA, as the note on the light-load loop at
the passive crossing found. A larger Rs lowers stage 2's transconductance
without that cost, but raises n1 by 30 to 48 mV: the output error at
ff_rchigh rose from 1.97 to 4.21 mV, load regulation from 1.24 to 2.41 mV,
the 10 us load-step rows were missed at ff_rchigh (1.1336 V and 1.2669 V),
and the 1 us peak rose from 1.4905 to 1.5609 V. M9 at a quarter of the area
with the same W/L raised n1 by 19 mV through the kit's shorter-channel
threshold, and the output error at ff_rchigh rose to 2.58 mV.

## Fix

M9 is now 10/2 um, two fingers of 5/2 um, in stage2.spice and in
layout/ea_core.tcl. Its gate is half the area, and n1 sits 14 to 25 mV lower,
which gives the n1-side input device more VSD and lowers the systematic
offset at ff_rchigh. The loop at the 72 crossings on the drawn and extracted
core (`make loop-crossings`) now gives a lowest phase margin of 58.2 degrees
(ss, low R and C, 85 C, 1.98 V, 0.1 mA), 59.5 degrees at 2 mA (the failing
case) and a lowest phase below crossover of 2.78 degrees (ss, low R and C,
85 C, 1.98 V, 0.1 mA), against 2.74 degrees before. With the load drawn
smaller, so that it gives exactly 100 pF at the high capacitor corner, the
failing case gives 56.9 degrees, against 46.0 before.
