# Wake-up of 10.8 us at ss_cold, 1 mA

## Symptom

`signoff sim signoff/nevis_rail.toml wakeup --corner ss_cold` on the
schematic printed settle_us = 10.82 at 1 mA into a resistive load, against the
specification's 10 us. The same bench printed 8.75 us at tt and 6.97 us at
ff_hot. The cells were those of the second damping fix, with Cd of
120 x 120 um.

## Cause

In power-down the gate is pulled to VIN, so Cd holds no charge. After the
clamps release, the gate falls only as fast as the M12 sink (four NBIAS units,
about 4 uA) discharges Cd, because M9 is off while n1 sits at VOUT. A copy of
the ss_cold deck with the gate saved showed the gate falling at 0.13 V/us from
1.62 V, so VOUT began to rise 6.9 us after the EN edge, when the gate reached
0.73 V. The loop then settled to 1 % in another 3.9 us. Cd grew from the
planned 6 pF to about 29 pF in the loop fixes, which lengthened this delay in
proportion.

## Fix

Not fixed yet. The delay is Cd times the gate swing over M12's current, so it
shrinks with a wake-up boost of the gate pull-down, or with Cd precharged in
power-down toward its regulating voltage instead of being left empty.
