# VOUT of 1.273 V on a 300 us VIN ramp with EN high, ff_hot

## Symptom

`signoff sim signoff/nevis_rail.toml vin_ramp --corner ff_hot --at tramp=300u`
on the schematic printed vout_peak_v = 1.2727, against the 1.26 V that the
architecture sets for a rising VIN with EN already high (section 6). EN was
tied to VIN through 1 kOhm and the load was 0.1 mA. The same bench printed
1.2387 V at a 1 ms ramp and 1.2311 V at 100 us (ff_hot), 1.2333 V at 1 ms
(tt), and 1.2046 V at 1 ms (ss_cold). Ramps of 1 and 10 us stayed at
1.2005 V, because VIN had passed 1.2 V before the loop woke.

## Cause

A copy of the ff_hot deck with the inner nodes saved showed the path that the
second review of the plan describes. While VIN is below about 1.2 V the loop
is in dropout: FB is below VREF, stage 1 pulls n1 down to 0.16 V and GATE sits
at VSS. When VIN passes 1.2 V, VOUT follows it with the pass device fully on
until stage 1 has lifted n1 through Cc by a whole VGS of M9 and GATE has come
back up. At 0.0066 V/us that took long enough for VOUT to reach 1.273 V at
194 us, with VIN at 1.282 V. The peak is highest at middling ramps: a slow
ramp gives the loop time to catch VOUT, a fast one finishes before the loop
wakes.

## Fix

An undervoltage detector (circuit uvlo.spice) now holds the power-down clamps
while VIN is too low to regulate. A chain of long PMOS devices with their
gates at VSS feeds a string of res_high_po to VSS; the string's top node drives
an inverter whose trip sits near an NMOS threshold, and a switch across two
string units gives about 85 mV of hysteresis. The EN input of the EN buffer is
now a NAND of EN and VIN_OK, so an undervoltage acts exactly as EN low,
including the delayed clamp release. The string is switched by EN, so the
detector draws no current in power-down.

Bench uvlo on the schematic, VIN ramped 0 to vdd and back over 200 us each
way, each process at both ends of the temperature range (`signoff sim
signoff/nevis_rail.toml uvlo --corner C --at temp=-20,85` and the corners'
own temperatures):

| process, temperature | rising trip | falling trip | current at vdd |
|----------------------|-------------|--------------|----------------|
| tt, 27 C             | 1.477 V     | 1.392 V      | 0.25 uA        |
| tt, -20 C            | 1.514 V     | 1.428 V      | 0.26 uA        |
| tt, 85 C             | 1.418 V     | 1.332 V      | 0.23 uA        |
| ss, -20 C (ss_cold)  | 1.529 V     | 1.439 V      | 0.18 uA        |
| ss, 85 C             | 1.444 V     | 1.355 V      | 0.17 uA        |
| ff, -20 C            | 1.510 V     | 1.427 V      | 0.33 uA        |
| ff, 85 C (ff_hot)    | 1.407 V     | 1.323 V      | 0.32 uA        |

The trip follows temperature more than process; the highest rising trip,
1.529 V at ss and -20 C, leaves 91 mV below the lowest specified input.

With the detector, bench vin_ramp on the schematic printed a peak VOUT of
1.2005 to 1.2008 V at tramp of 1 us, 10 us, 100 us, 300 us and 1 ms at tt,
ss_cold and ff_hot. Rows vin_ramp_peak (every ramp, every corner) and
uvlo_release (rising trip at most 1.62 V, every corner at -20 and 85 C) of the
sign-off configuration now hold the case.

Not run: mismatch of the detector, and bench vin_ramp at the mixed crossings
of process and temperature; both belong to the crossings item on the pending
list. A VIN that dips below the falling trip and comes back restarts the
regulator through a full wake-up; such dips are below the specified input
range.
