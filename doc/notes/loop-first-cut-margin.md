# First-cut loop had 5 degrees of margin at 2 mA

## Symptom

With the planned starting values (Rd 25 kOhm, Cd 6 pF, Cc 20 pF, Rc 30 kOhm) the
return ratio at the pass gate crossed unity near 12 MHz at 2 mA with 6 degrees
of phase margin at tt and -2 degrees at ss_cold. At 0.1 mA it crossed near
2.8 MHz with 47 degrees. Schematic, Tian's method at the pass gate, run outside
the sign-off flow with a provisional bias block, current-sink loads.

## Cause

Two things, both visible in the Tian plot.

1. The gate damping zero 1/(2 pi Rd Cd) sat at 1 MHz, inside the 0.1 mA
   crossover, so the gate impedance still carried about 50 degrees of lag
   there. Cd must be large enough that Rd alone sets the gate impedance at the
   light-load crossover, which gives Cd of at least about 12 C2 times the
   ratio of gmp at 2 mA to gmp at 0.1 mA.
2. Rc of 30 kOhm raised the Miller loop's gain by 1 + beta gm1 Rc and pushed
   the 2 mA crossover up against p3.

## Fix

A sweep of Rd, Cd, Cc and Rc at the three corners, run outside the sign-off
flow with a provisional bias block, pointed to a larger Cd and a smaller Rc.
The provisional block's figures did not carry over to the real bias block, so
none is kept here. The values that followed, after the later changes in
stage 2 (M10 and M11 at L of 0.5 um, M12 at eight units, Rs 80 kOhm), are
Rd 12 kOhm (w 0.69 l 25), Cd 29 pF (120 x 120 um), Cc 24 pF (110 x 110 um)
and Rc about 12 kOhm (l 25). `signoff run signoff/nevis_rail.toml` on the
schematic then gave phase margins of 56.3 to 67.8 degrees over the three
corners at 0.1 and 2 mA, and a lowest 180 + phase below crossover of 9.8
degrees (tt, 0.1 mA).

## Measured first-cut quantities

Schematic, operating point at tt, 1.8 V, 27 C, provisional bias block, on
the cells before the stage 2 changes above (M12 at four units, Rs 40 kOhm).

| Quantity | 0.1 mA | 2 mA | Plan |
|---|---|---|---|
| gmp | 1.5 mS | 12.0 mS | 1.5 mS, 12 to 15 mS |
| pass gate cgg | 0.097 pF | 0.115 pF | C2 0.15 to 0.25 pF with wires |
| gm9 | 38.9 uS | 37.8 uS | |
| Gm2 = 2 gm9/(1 + gm9 Rs) | 30 uS | 30 uS | about 20 uS |
| R2 (ro11 in parallel with ro12) | 1.93 MOhm | 1.97 MOhm | about 200 kOhm |
| gm1 (one input device) | 52 uS | 52 uS | about 80 uS |
| M12 VDSAT | 74 mV | 74 mV | under 0.1 V |

R2 came out ten times the plan's value because M11 and M12 are long. The Rd Cd
network sets the gate impedance above 1/(2 pi (R2 + Rd) Cd), about 4 kHz, so
the high R2 only adds DC gain. gm1 is lower than planned because the pair runs
in moderate inversion at 4 uA a side, so GBW is near 0.17 MHz at tt.
