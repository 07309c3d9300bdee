# Stage 1 mirror return and the NBIAS reference row

The layout tidying of ea_core after its first sign-off changed two things:
the return of stage 1's mirror to VSS, and the place of the NBIAS reference
devices. Both were checked with `signoff run signoff/ea_core.toml -j 2` (DRC,
LVS and row core_gain_1k on the extracted core) and with the load bench on
the core extracted with wire resistance.

## 1 Mirror sources returned through local interconnect

### Symptom

The design review of the drawn core (revision 3, W1) ran the load bench with
wire resistance extracted (parasitics "rc"): at tt and 1 mA VOUT moved from
+0.33 mV to -2.24 mV, and to -2.73 mV at ff_hot (extracted layout). The
capacitance-only extraction that the sign-off simulates could not show it.

### Cause

The mirror's source strips met only on the substrate tap between the
cascodes and the mirror, which was li alone, 45 by 0.17 um, and was joined to
VSS at its right end. At 12.8 Ohm a square that is some 3.4 kOhm end to end,
so the two mirror halves sat at different source voltages, as an input
offset.

### Fix

A metal 2 strap, 2 um wide, now runs under every source strip of the mirror
and its dummies with a via 1 on each, bridged on metal 3 over the mirror's
gate riser. It joins the VSS terminal at the right end, as before, and a
metal 3 riser at the left end takes it up to the VSS track of the channel.
At 0.125 Ohm a square the strap is about 2.7 Ohm end to end. `make
wire-resistance` (the load bench with parasitics "rc", tt at 1.8 V and ff_hot
at 1.98 V, beside the capacitance-only runs) gave VOUT at 1 mA within
0.012 mV of the capacitance-only figure at both corners (extracted layout).

## 2 NBIAS reference beside M12

The NBIAS diode (xnd) and the PBIAS sink (xpn) were drawn in the bias block
as two fingers of 2 um each, without dummies and about 35 um from the M12
units that they set. They now sit at the two ends of the M12 row in stage 2,
each one finger of 4/2 um like an M12 unit, in the same orientation and on
the same diffusion: D xnd M12 x 8 xpn D. Each end unit's drain faces out, so
its dummy is tied wholly to that drain net (NBIAS on the left, PBIAS on the
right) and carries no current. netgen drops such shorted devices, and LVS
matches with 40 devices on each side.

The first build of this row failed DRC (one m1.2 error in the KLayout deck,
four met1.2 errors in Magic's rules, at (71.06, 1.92)). The NBIAS terminal's
via pad ended 5 nm short of the dummy's outer strip, which drops onto the
gate line, and left a notch. A single metal 1 box now covers the pad, the
line's end and the strip, and DRC is clean.

With both changes the systematic output at tt and 1 mA moved from +0.33 mV
to +0.16 mV (`signoff sim signoff/nevis_rail.toml load --corner tt`,
capacitance-only extraction). The share of each change was not separated.
