# Loop phase below -180 degrees at ff_hot, 0.1 mA

## Symptom

`signoff sim signoff/nevis_rail.toml loop --corner ff_hot` on the schematic
printed min_phase_below_crossover_deg = -1.7 at 0.1 mA. The return ratio's
phase stayed below -180 degrees from about 70 to 140 kHz and reached
-181.7 degrees at 100 kHz, where |T| was 39 dB, so the loop was
conditionally stable. The cells were those of the first damping fix, with
M10 and M11 at L = 2 um, Cd of 100 x 100 um and Rc of l = 12. At tt the same
figure was 0.3 degrees.

## Cause

At 0.1 mA drawn by a current sink the output pole falls to some tens of kHz.
The n1 integrator, that pole and the Cd integration between the Rd Cd pole
and zero then stack below the crossover, and the extra lag of the three
sizes above took the lowest phase past -180 degrees. Setting back M10 and M11,
Cd or Rc alone in a scratch copy of the revised cells gave 3.5, 3.5 and
2.7 degrees, and all three together gave -1.7 degrees (ff_hot, 0.1 mA,
schematic).

## Fix

The cells were revised to M10 and M11 at L = 0.5 um, Cd of 120 x 120 um and
Rc of l = 25. The same run then printed 5.4 degrees, the phase reaching
-174.6 degrees near 80 kHz. That clears -180 degrees by less than the -171
degrees that the small-signal plan expected.

At the crossing of slow transistors with low passives the dip went below
-180 degrees again, and M10 and M11 moved to L = 0.25 um; the note on the
light-load loop at the passive crossing records it.
