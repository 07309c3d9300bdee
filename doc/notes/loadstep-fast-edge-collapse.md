# VOUT collapses on load steps with edges of 1 us or less

## Symptom

`signoff sim signoff/nevis_rail.toml loadstep --corner CORNER --at
tedge=10n,100n,1u,10u` on the schematic stepped a current-sink load from 0.1
to 2 mA at 20 us and back at 60 us. The table gives the lowest and highest
VOUT after the first step.

| Corner | Edge | vout_min_v | vout_peak_v | step_settle_us |
|---|---|---|---|---|
| tt | 10 ns | -1.012 | 1.594 | 7.20 |
| tt | 100 ns | -1.009 | 1.570 | 7.21 |
| tt | 1 us | -0.636 | 1.379 | 6.70 |
| tt | 10 us | 1.154 | 1.228 | 1.53 |
| ss_cold | 10 ns | -1.037 | 1.570 | 7.63 |
| ss_cold | 100 ns | -1.033 | 1.557 | 7.63 |
| ss_cold | 1 us | -0.504 | 1.368 | 6.66 |
| ss_cold | 10 us | 1.163 | 1.225 | 1.69 |
| ff_hot | 10 ns | -0.977 | 1.679 | 6.97 |
| ff_hot | 100 ns | -0.975 | 1.652 | 6.97 |
| ff_hot | 1 us | -0.779 | 1.413 | 6.72 |
| ff_hot | 10 us | 1.142 | 1.234 | 1.37 |

The ideal sink keeps drawing 2 mA after the output has collapsed, so VOUT is
driven below VSS until junctions clamp it. The negative values only show that
regulation was lost.

## Cause

The added 1.9 mA discharges the 100 pF load at 19 V/us, while the pass gate
can fall only at the M12 sink current into Cd (about 4 uA into 29 pF, near
0.14 V/us). The gate must move about 0.3 V between 0.1 and 2 mA, which takes
about 2 us. On the return step the excess pass current charges the load in
the same way before the gate can rise, which gives the overshoot.

## Fix

None in the specification's rows, which hold no load-step limit. Edges of
10 us are followed with 38 to 59 mV of droop. Faster edges need a gate drive
that can sink more than its quiescent current (a class-AB or boosted M12), or
a smaller Cd.

## After the stage 2 sink was raised to 8 uA

The same bench on the schematic after M12 went to eight units and M11 to four
(`signoff sim signoff/nevis_rail.toml loadstep --corner CORNER --at
tedge=2u,5u,10u`) gave the figures below.

| Corner | vout_min_v at 2 / 5 / 10 us | vout_peak_v at 2 / 5 / 10 us |
|---|---|---|
| tt | 1.075 / 1.134 / 1.161 | 1.307 / 1.251 / 1.229 |
| ss_cold | 1.096 / 1.145 / 1.167 | 1.299 / 1.246 / 1.226 |
| ff_hot | 1.043 / 1.121 / 1.155 | 1.342 / 1.270 / 1.240 |

Edges of 10 us now stay within 1.14 to 1.26 V at every corner, which the
project's rows load_step_min and load_step_peak hold. Faster edges stay on the
pending list.

## After M10 and M11 went to L = 0.25 um

With the loop change of the note on the light-load loop at the passive
crossing, the same bench at the five corners of the sign-off configuration
(`signoff sim signoff/nevis_rail.toml loadstep --corner
tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --at tedge=2u,1u`, schematic) gave the
figures below; the 10 us figures are from the sign-off run.

| Corner | vout_min_v at 1 / 2 us | vout_peak_v at 1 / 2 us |
|---|---|---|
| tt | 0.971 / 1.072 | 1.385 / 1.311 |
| ss_cold | 1.020 / 1.094 | 1.375 / 1.303 |
| ff_hot | 0.840 / 1.039 | 1.407 / 1.323 |
| ss_rclow | 1.013 / 1.098 | 1.337 / 1.277 |
| ff_rchigh | 0.889 / 1.035 | 1.480 / 1.375 |

With 10 us edges the thinnest figures are 1.1435 V and 1.250 V, both at
ff_rchigh.

