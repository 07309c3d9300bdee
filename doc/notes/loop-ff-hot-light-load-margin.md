# Loop margin of 49.7 degrees at ff_hot, 0.1 mA

## Symptom

`signoff sim signoff/nevis_rail.toml loop --corner ff_hot` on the schematic
gave a phase margin of 49.7 degrees at 0.1 mA, crossing unity at 1.11 MHz,
against the specification's 50 degrees. The cells were those of the first
damping fix, with M10 and M11 at L = 2 um, Cd of 100 x 100 um and Rc of
l = 12. The same run gave 53.4 degrees at 2 mA, and the tt and ss_cold runs
gave 52.1 and 52.2 degrees at 2 mA.

## Cause

M10 and M11, Cd and Rc each added lag at the light-load crossover. M10 and
M11 at L = 2 um put four times the gate area on the mirror node d9, which
lowered its pole toward the crossover. The smaller Cd left the Rd Cd zero at
530 kHz, only a factor of 2 below the 1.11 MHz crossover. The shorter Rc put
the zero of the outer path higher.

Each size was set back alone in a scratch copy of the revised cells and the
loop bench was run at ff_hot, 0.1 mA, on the schematic. The table gives the
results.

| Size set back | Phase margin | Lowest 180 + phase below crossover |
|---|---|---|
| none (revised cells) | 61.1 deg | 5.4 deg |
| M10 and M11 to L = 2 um | 59.1 deg | 3.5 deg |
| Cd to 100 x 100 um | 54.3 deg | 3.5 deg |
| Rc to l = 12 | 58.5 deg | 2.7 deg |
| all three | 49.7 deg | -1.7 deg |

## Fix

The cells were revised to M10 and M11 at L = 0.5 um, Cd of 120 x 120 um and
Rc of l = 25. The same run then gave 61.1 degrees at ff_hot, 0.1 mA.
