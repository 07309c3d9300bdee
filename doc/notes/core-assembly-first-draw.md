# Core assembly, failures of the first draw

The drawn blocks of ea_core were joined in the top cell of the core script
and the cell was checked with `make layout` and `signoff run
signoff/ea_core.toml`. The three failures below were met on the way. All
figures come from the extracted layout.

## 1 Channel track too close to the MIM buses

### Symptom

`signoff run signoff/ea_core.toml` gave 4 errors of m4.5ab in the KLayout
deck and 5 of met4.5b and 17 of met4.5a in Magic's full rules, all along
y = 40 um under the Cc and Cd arrays.

### Cause

The VIN track ran 0.35 um below the metal 4 bus that joins each array's top
plates. The bus itself is 1.8 um tall, but the 4 um plate columns that join
it make it metal 4 wider than 3 um, which needs 0.4 um of spacing.

### Fix

Every channel track moved down by 0.15 um, so VIN runs 0.5 um below the
buses.

## 2 Via 2 wider than the metal 2 stub under it

### Symptom

The same run gave 2 errors of m2.2 in the KLayout deck and 6 of met2.2 in
Magic's full rules at (1.0, 78.6), on the compensation block's VIN stub.

### Cause

The kit's via 2 draws metal 2 0.38 um tall, and the stub is 0.36 um tall.
The via sat 0.02 um right of the stub's 0.8 um pad, so the 0.01 um that it
stood out left a notch under the spacing rule.

### Fix

A metal 2 patch fills the gap between the pad and the via.

## 3 Gate wire along the channel

### Symptom

With every port on the left edge, the capacitances on GATE in the extracted
netlist of `signoff run signoff/ea_core.toml` summed to 48.7 fF. The pass
gate itself is about 0.15 pF, so the wire added about a tenth to C2.

### Cause

GATE ran 90 um along the channel from stage 2 to the left edge, beside the
VIN strap and the END track.

### Fix

The pass device's and the divider's nets (GATE, VOUT, VIN, VSS and FB) leave
the bottom edge instead, with GATE on the sink's end of stage 2. GATE now
runs only from stage 2 up to Rd, and its capacitances sum to 30.7 fF in the
same run.
