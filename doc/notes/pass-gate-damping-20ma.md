# Pass-gate damping of the 20 mA variant

## 1 Structure

The pass gate of nevis_rail_20ma is damped by a series network from GATE to
VIN whose resistance follows the load. Cd (16 MIM units of 29.9 um, 28.9 pF at tt by an ngspice AC run of
one unit)
runs from the gate to node dd, and the damping resistance runs from dd to
VIN. It is Rf (res_high_po, about 16 kOhm at tt) in parallel with a triode
PMOS Mx in series with Rx (res_high_po, about 1.3 kOhm).

Because Cd blocks DC, dd sits at VIN and Mx runs at VSD = 0 with its source
at VIN and its gate on GATE. Its VSG is therefore exactly the pass device's,
and its channel conductance follows the pass device's transconductance gmp.
Mx has the pass device's length (0.18 um) and 1/52 of its width. Rf sets the
damping at light load, where Mx is nearly off. Rx caps the shunt at heavy
load, so the resistance falls roughly with the square root of gmp in
mid-range rather than with gmp itself.

The network needs no bias current and no replica branch. The rest of stage 2
is nevis_rail's structure, with M10 and M11 at 2/0.35 um, a 1:6 mirror onto
the gate and twelve NBIAS sink units.

## 2 Why the damping follows the load

Above the Rd Cd zero the gate resistance is Rd, and the local Miller loop
crosses near Gm2 Rd gmp/(2 pi CL). The crossover must stay between the zero,
1/(2 pi Rd Cd), and the gate pole, 1/(2 pi Rd C2). Both move with Rd, so
their ratio is fixed at about Cd/C2, near 13 with C2 of 1.4 to 2.0 pF
(pass gate and wire, ngspice AC run of pass_device_20ma at tt, ss_cold and
ff_hot). The crossover sits in that window only if the product of Gm2, gmp and the
square of Rd stays about constant. gmp rises 80 to 90 times from 0.1 to
20 mA, so Rd would have to fall about nine times. A fixed Rd would need Cd of
several hundred pF (nevis-rail design review of the plan, revision 3, T1).
The network lets it fall 6.6 times, because at 20 mA the output pole of the
pass device lies near the crossover and supplies the rest of the phase.

nevis_rail places Rd between GATE and dd with Cd to VIN. A shunt across Rd
there sits at the gate's voltage, 0.39 to
1.5 V, so an NMOS is the only device that can drive it, and its drive must
be built from a replica of the pass current pushed through a diode. Swapping
the order of Cd and Rd puts the shunt at VIN, where the pass gate itself is
its drive.

## 3 Damping and loop over the load range

The table gives the operating point at tt (ngspice op of the loop bench's
circuit at each load, schematic). The damping resistance is Rf in parallel
with Rx and Mx, from the printed conductance of Mx.

| Load | gmp | Mx conductance | Damping resistance |
|---|---|---|---|
| 0.1 mA | 1.55 mS | 35 uS | 10.5 kOhm |
| 1 mA | 15.2 mS | 255 uS | 3.9 kOhm |
| 2 mA | 28.0 mS | 440 uS | 2.9 kOhm |
| 5 mA | 56.2 mS | 871 uS | 2.1 kOhm |
| 20 mA | 127 mS | 2270 uS | 1.6 kOhm |

The same run gives Gm2 of about 56 uS (gm9 of 38 uS, 80 kOhm of
degeneration, 1:6 mirror) and R2 of about 0.28 MOhm at 1 mA.

The loop was measured by Tian's method at the pass gate with current-sink
loads, on the schematic, by `signoff sim signoff/nevis_rail_20ma.toml loop
--corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --at iload=100u,1m,2m,5m,20m
-j 2 --samples 0`, with the trim register held at code 16. The table gives
phase margin, crossover, gain margin and the lowest 180 + phase below
crossover.

| Corner | Load | Phase margin | Crossover | Gain margin | Lowest phase |
|---|---|---|---|---|---|
| tt | 0.1 mA | 57.0 deg | 1.51 MHz | 24.3 dB | 14.6 deg |
| tt | 1 mA | 60.1 deg | 5.14 MHz | 14.7 dB | 42.3 deg |
| tt | 2 mA | 60.5 deg | 6.74 MHz | 12.8 dB | 42.7 deg |
| tt | 5 mA | 62.7 deg | 8.97 MHz | 10.9 dB | 42.7 deg |
| tt | 20 mA | 80.0 deg | 10.37 MHz | 9.6 dB | 42.5 deg |
| ss_cold | 0.1 mA | 58.8 deg | 1.59 MHz | 23.6 dB | 17.8 deg |
| ss_cold | 1 mA | 61.1 deg | 5.14 MHz | 14.6 dB | 42.4 deg |
| ss_cold | 2 mA | 61.4 deg | 6.75 MHz | 12.7 dB | 42.8 deg |
| ss_cold | 5 mA | 63.6 deg | 8.97 MHz | 10.7 dB | 43.1 deg |
| ss_cold | 20 mA | 91.9 deg | 8.81 MHz | 10.1 dB | 43.6 deg |
| ff_hot | 0.1 mA | 54.5 deg | 1.45 MHz | 24.9 dB | 13.2 deg |
| ff_hot | 1 mA | 58.7 deg | 5.13 MHz | 14.6 dB | 44.2 deg |
| ff_hot | 2 mA | 59.1 deg | 6.77 MHz | 12.7 dB | 44.5 deg |
| ff_hot | 5 mA | 61.4 deg | 8.94 MHz | 10.9 dB | 44.2 deg |
| ff_hot | 20 mA | 76.2 deg | 10.62 MHz | 9.4 dB | 43.4 deg |
| ss_rclow | 0.1 mA | 54.3 deg | 1.92 MHz | 22.9 dB | 12.9 deg |
| ss_rclow | 1 mA | 56.3 deg | 6.37 MHz | 13.5 dB | 39.5 deg |
| ss_rclow | 2 mA | 56.4 deg | 8.21 MHz | 11.8 dB | 40.1 deg |
| ss_rclow | 5 mA | 59.5 deg | 10.53 MHz | 10.2 dB | 40.4 deg |
| ss_rclow | 20 mA | 90.4 deg | 9.25 MHz | 10.0 dB | 40.9 deg |
| ff_rchigh | 0.1 mA | 59.4 deg | 1.19 MHz | 25.6 dB | 20.4 deg |
| ff_rchigh | 1 mA | 63.5 deg | 4.07 MHz | 15.9 dB | 49.7 deg |
| ff_rchigh | 2 mA | 64.2 deg | 5.43 MHz | 13.9 dB | 49.7 deg |
| ff_rchigh | 5 mA | 66.2 deg | 7.43 MHz | 11.7 dB | 49.1 deg |
| ff_rchigh | 20 mA | 77.8 deg | 9.58 MHz | 9.7 dB | 47.7 deg |

The margin is thinnest at ss_rclow, where low passives shorten Rf and raise
the light-load crossover. It is flat from 1 to 5 mA at every corner, so the
handover from Rf to Mx leaves no dip. At 20 mA the pass device's output
resistance, about 115 Ohm at tt, puts the output pole near 14 MHz, close to
the crossover, and the margin rises to 76 to 92 degrees.

Each process was also run at the other end of the temperature and supply
ranges from its own corner, as `signoff sim signoff/nevis_rail_20ma.toml
loop --corner CORNER --at temp=T --at vdd=V --at iload=100u,1m,2m,5m,20m
-j 2 --samples 0`. The table gives the lowest figures of each.

| Corner, temperature, supply | Lowest phase margin | Lowest phase below crossover |
|---|---|---|
| ss_cold, 85 C, 1.98 V | 58.5 deg (0.1 mA) | 10.3 deg (0.1 mA) |
| ff_hot, -20 C, 1.62 V | 55.6 deg (0.1 mA) | 19.7 deg (0.1 mA) |
| ss_rclow, 85 C, 1.98 V | 53.5 deg (0.1 mA) | 5.1 deg (0.1 mA) |
| ff_rchigh, -20 C, 1.62 V | 59.8 deg (0.1 mA) | 24.9 deg (0.1 mA) |

The dip below crossover at 0.1 mA is that of nevis_rail (the note on the
light-load loop at the passive crossing): the n1 integrator, the output pole
and Cd stack below the crossover. M10 and M11 at 2/0.35 um set R2 between
that dip and the DC gain. At 2/0.5 um the dip at ss_rclow, 85 C, 1.98 V fell
to 2.7 degrees, and at 4/0.25 um the load regulation at ff_rchigh, 1.98 V,
rose to 2.3 mV (load bench at reltol 1e-4 with nevis_rail's untrimmed
divider in place of divider_trim and trim_ctrl).

## 4 Costs

The quiescent bench (`signoff sim signoff/nevis_rail_20ma.toml quiescent
--corner tt -j 1 --samples 0`, schematic) read stage 2 at 14.94 uA from VIN
at 0.1 mA, 14.66 uA at 1 mA and 14.11 uA at 20 mA, and the macro at
28.84 uA at worst. The damping network draws nothing.

Cd is charged only through Mx and Rf, so the gate's travel at wake-up is set
by the twelve sink units into Cd and the pass gate. The wakeup bench
(`signoff sim signoff/nevis_rail_20ma.toml wakeup --corner
tt,ss_cold,ff_hot,ss_rclow,ff_rchigh -j 2 --samples 0`, schematic, 1 mA)
gave 6.22, 7.19, 5.41, 5.78 and 6.67 us at the five corners in that order,
with VOUT peaking at 1.2022 V at most.

Mx adds about 60 fF to the pass gate, estimated from its gate area. The bottom plates of Cd sit on dd, so
their parasitic to substrate does not load the gate. A layout of stage2_20ma
must keep Mx's source on the same VIN strap as the pass device, because a
drop between the two sources shifts Mx's drive.
