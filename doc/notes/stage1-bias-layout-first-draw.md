# Stage 1 and bias layout, failures of the first draw

Each block was checked alone with a driver that draws it as its own top cell
and labels its ports, then with an analog configuration of that one cell
(`signoff run`, or `signoff extract` for the match alone). Magic's DRC with
the drc(full) style was run in the same session, after the GDS was written.
The four failures below were met on the way. All figures come from the
extracted layout.

## 1 Cascode columns left s1 and s2 split

### Symptom

`signoff extract` on stage 1 alone reported 8 nfet_01v8 in the layout against
4 in the schematic, with two unmatched nets of two source/drain terminals
each.

### Cause

Each mirror drain strip runs straight up to the source of the cascode unit
above it. Column 1 and column 7 each held a complete xc1 and xm1 stack, but
nothing joined their midpoints, so the layout had two series stacks in
parallel where the schematic has one node s1 (and the same for s2).

### Fix

s1 and s2 each join their two columns on an li track under the substrate tap
row, reached by mcon from the metal 1 risers. The mirror row moved down by
0.55 um to clear li spacing to the mirror's own contact strips (li.3, 0.17 um,
which a first try at 0.4 um missed).

## 2 Input pair fingers beyond 15 um from a well tap

### Symptom

Magic's full rules gave 11 errors of LU.3 (P-diff distance to N-tap must be
under 15 um) on stage 1.

### Cause

The pair's fingers are 15 um tall and the only n-tap of its well sat above
the row.

### Fix

A second n-tap bar runs under the FB gate line. It is li only, so the gate
line and the d1 track cross it, and it is tied to the tail through the two
dummies' gate straps.

## 3 Widened gate contact of a short device next to a shared strip

### Symptom

Magic's full rules gave one poly.2 error (poly spacing under 0.21 um) in the
bias block where xcc shared its VSS strip with xcb.

### Cause

Below L = 0.27 um the generator widens the gate contact beyond the gate. Next
to the full-width gate contact of the 10 um xcb, that poly was too close.

### Fix

xcc has its own diffusion, 0.49 um from xcb's.

## 4 Blocks joined only through well and substrate

### Symptom

In the joined cell of stage 1 and bias, `signoff run` failed LVS with stage
1's VIN well as an unmatched net, and after VIN was joined, with "the device
at (7.935, 2.5) reaches the rest of its net only through the well or
substrate". The first metal 3 joins also broke met3.2 (0.3 um) where the
PBIAS and NCAS joins ran 0.28 um apart.

### Cause

Each block ties its own wells and substrate, but the two blocks' VIN wells are
separate and their substrate taps meet only through the substrate. Labelling
the port on one block does not join the other.

### Fix

The core joins VIN and VSS between the blocks on metal 3, as it does PBIAS
and NCAS, with joins 0.3 um wide. Stage 1 has a second VSS terminal at its
right end for that.
