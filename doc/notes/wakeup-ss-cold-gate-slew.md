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

The delay is Cd times the gate swing over M12's current, so M12 was doubled
from four to eight NBIAS units, 8 uA, which halves the time the gate needs
to fall to where the pass device conducts. The stage 2 current rises by 4 uA
and stays inside the quiescent budget. The full `signoff run
signoff/nevis_rail.toml` on the schematic of 2026-12-24, with the
undervoltage detector in place, printed a wake-up of 8.35 us at ss_cold,
1 mA, against 10 us, and 23.7 uA of quiescent current at tt against 35 uA.
A wake-up boost or a precharge of Cd, which would reach the 5 us target of
the architecture, is not built.
