# Regulator does not start at ss, low passives, -20 C, 1.62 V

## Symptom

`signoff sim signoff/crossings.toml uvlo --corner ss_rclow --at temp=-20`
on the schematic (the corner stood then in a configuration of its own, since
merged into signoff/nevis_rail.toml) stopped with "VIN_OK never rose on the rising ramp": the
undervoltage detector of the first fix for VIN ramps (see the note on the VIN
ramp overshoot) never released at a 1.62 V input. Corner ss_rclow is slow
transistors with low resistors and capacitors, one of the crossings of
passives against transistors. Benches load, loop, loadstep, vin_ramp and
en_pulse failed at the same point, because the clamps stayed engaged. The
other crossings gave rising trips from 1.311 V (ff transistors, high
passives, 85 C) to 1.560 V (ss, low passives, 85 C).

## Cause

The first detector compared the drop of a current on a res_high_po string
with an NMOS threshold, and the current came from long PMOS devices with their
gates at VSS. Its trip therefore followed the PMOS threshold, the NMOS
threshold and the sheet resistance, three parameters that the corners move
independently. Slow transistors with a low sheet resistance push all three
the same way, and the trip rose above the lowest specified input.

## Fix

The detector now compares a resistor ratio of VIN with VREF. A string of 20
res_high_po units feeds a PMOS low-VT pair through its tap 8 units above VSS,
so VIN_OK rises at 0.6 V x 20/8 = 1.50 V, and a PMOS across the top unit
moves the falling trip to about 1.42 V once VIN_OK is high. A stack of four
long PMOS devices with gates at VSS biases the pair and the second stage,
since IBIAS is not let in before VIN_OK. Every current path runs through an
EN switch, so the detector still draws only leakage in power-down.

The trips below come from bench uvlo on the schematic, VIN ramped 0 to vdd
and back over 200 us each way, at each corner of the sign-off configuration
and both ends of the temperature range (`signoff sim
signoff/nevis_rail.toml uvlo --corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh
--at temp=-20,85 --samples 0`).

| corner    | rising trip     | falling trip    | current at vdd  |
|-----------|-----------------|-----------------|-----------------|
| tt        | 1.5075 V        | 1.421 to 1.422 V| 0.96 to 0.98 uA |
| ss_cold   | 1.5082 V        | 1.4205 V        | 0.69 to 0.71 uA |
| ff_hot    | 1.5068 V        | 1.4224 V        | 1.35 to 1.44 uA |
| ss_rclow  | 1.5070 to 1.5074 V | 1.423 V      | 0.69 to 0.81 uA |
| ff_rchigh | 1.5078 V        | 1.4204 to 1.4209 V | 1.22 to 1.30 uA |

Thirty mismatch samples at tt (`--samples 30`) gave rising trips of 1.4909 to
1.5233 V, sigma 9.8 mV. Row uvlo_release_mismatch holds the rising trip under
1.62 V in every sample, and the corners ss_rclow and ff_rchigh are now part
of the sign-off configuration, so every row is run at this crossing in CI.

## Operating point of res_xhigh_po

The string was first drawn in res_xhigh_po, for area. In 7 of 30 mismatch
samples at tt the detector missed its trip. In the log of sample 11, the one
examined, the initial transient solution with VIN and EN at 0 V put the
string's inner nodes near -970 V. The kit model of res_xhigh_po scales its
body resistance with the voltage across it, which admits such a solution. A
rerun of the same deck by itself found the physical solution and a trip of
1.512 V, so the result depended on the solver's path. The string is now
res_high_po, whose model is linear, in units of 0.22 MOhm to keep its length
near that of the first detector.
