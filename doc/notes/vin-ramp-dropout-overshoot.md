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
while VIN is too low to regulate. The EN input of the EN buffer is a NAND of
EN and VIN_OK, so an undervoltage acts exactly as EN low, including the
delayed clamp release. The detector draws only leakage in power-down.

The first detector compared the drop of a PMOS-fed current on a res_high_po
string with an NMOS threshold. Its rising trip ran from 1.407 V (ff, 85 C) to
1.529 V (ss, -20 C) at the three corners, but at the crossing of slow
transistors with low passives it rose above 1.62 V and the regulator did not
start. The present detector compares a resistor ratio of VIN with VREF, and
the note "Regulator does not start at ss, low passives, -20 C, 1.62 V"
describes it.

With the present detector, bench vin_ramp on the schematic
(`signoff sim signoff/nevis_rail.toml vin_ramp --corner tt,ss_cold,ff_hot`)
printed a peak VOUT of 1.2005 to 1.2009 V at tramp of 1 us, 10 us, 100 us,
300 us and 1 ms, with M10 and M11 still at L = 0.5 um. The sign-off run after
their change to 0.25 um printed 1.2001 to 1.2029 V at the five corners. Rows vin_ramp_peak (every ramp, every corner),
uvlo_release (rising trip at most 1.62 V, every corner at -20 and 85 C) and
uvlo_release_mismatch (30 samples at tt) hold the case.

A VIN that dips below the falling trip and comes back restarts the regulator
through a full wake-up; such dips are below the specified input range.
