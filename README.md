# nevis-rail

nevis-rail is a capacitor-light low-dropout regulator hard macro on SKY130
for the always-on domain of a battery-powered SoC. It regulates 1.2 V at 0.1
to 2 mA into 100 pF of cap_mim_m3_1 from a 1.62 to 1.98 V input, from -20 to
85 C. EN low puts it in a power-down state that draws leakage only, and EN
high wakes it in a defined sequence. Its main figure is untrimmed output
accuracy under mismatch. A 0.6 V reference and a 1 uA bias current come from
outside. A trimmed variant, nevis_rail_20ma, carries 20 mA (section 5).

## 1 Design

The loop has three gain stages and one Miller capacitor. A PMOS-input first
stage drives n1, a non-inverting second stage drives the pass gate, and the
inverting pfet_01v8 pass device drives VOUT. Cc in series with Rc runs from
VOUT back to n1. Because stage 2 does not invert and the pass device does,
that path is negative feedback, and the gain of stage 2 shrinks Cc. Rd in
series with Cd from the pass gate to VIN damps the local Miller loop at high
frequency and draws no current.

```
                 VIN ------------------------------+---------------+
                  |                                |               |
   IBIAS -->[ bias mirror ]--pbias, ncas-->[ stage 1 ]  n1  [ stage 2 ]--gate--+--[ pass pfet ]--+--> VOUT
   EN ----->[ EN buffer   ]--clamps, nbias--------------------->( sink )       |                  |  100 pF MIM
   VREF --->[ UVLO ]--vin_ok-->^                                               |                  |
   VREF -------------------------------------> (+)                        Rd--Cd to VIN          |
                                      FB ----> (-) <----------[ divider 2:1 ]<-------------------+
                                      n1 <------ Rc ---- Cc <------------------------------------+
   \______________________ error-amplifier core, ea_core ____________________/  \_ schematic, wire loads _/
```

Each block is a hand-written SPICE subcircuit under circuit/.

| Block | File | Content |
|---|---|---|
| undervoltage detector | uvlo.spice | comparator of VIN x 8/20 against VREF, so VIN_OK rises at 1.51 V and falls at 1.42 V; every current path has an EN switch |
| EN buffer | en_buffer.spice | NAND of EN and VIN_OK, buffers, and a transistor-level delay of the clamp release |
| bias | bias.spice | IBIAS switch and NMOS diode, PBIAS and NCAS legs, power-down clamps |
| stage 1 | stage1.spice | pfet_01v8_lvt pair 60/4 um with wells at the common source, 8 uA tail, cascoded NMOS mirror load |
| stage 2 | stage2.spice | nfet_01v8_lvt common source of 10/2 um with 80 kOhm degeneration, PMOS mirror 1:4 onto the gate, 8 uA sink, Rd 12 kOhm and Cd 29 pF (16 MIM units) to VIN |
| compensation | compensation.spice | Cc 24 pF (16 MIM units) and Rc about 12 kOhm, n1 tied to VOUT in power-down |
| pass device | pass_device.spice | pfet_01v8 140/0.18 um in 28 fingers, estimated wire loads |
| divider | divider.spice | two strings of 13 res_high_po units of 1.41/100 um, 1.35 pF across the upper half |
| power control | power_control.spice | undervoltage detector and EN buffer, with estimated wire loads on ENF, END and ENBD |
| error-amplifier core | ea_core.spice | bias, stage 1, stage 2 and compensation, the drawn cell |
| top cell | nevis_rail.spice | power control, ea_core, pass device and divider |

The model of the output error and noise is a Python package under model/,
with its parameters taken from block runs at each corner (datasheet,
section 9).

In power-down the bias block opens IBIAS, pulls PBIAS to VIN and NBIAS and
NCAS to VSS, stage 2 opens M9's source and pulls the gate to VIN, and n1 is
tied to VOUT so that Cc holds no charge. A rising EN closes the IBIAS switch
first, while NBIAS is still clamped, and the other clamps release about 50 ns
later. A falling EN engages every clamp at once. The undervoltage detector
holds the same power-down state while VIN is too low to regulate, so a VIN
that rises with EN already high wakes the regulator as a rising EN does, once
VIN has passed about 1.5 V.

## 2 Ports

The top cell nevis_rail has the ports below, in this order.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 0.1 to 2 mA, 100 pF MIM load outside the macro |
| VREF | input | 0.6 V reference, MOS gates only |
| IBIAS | input | 1 uA sunk into an NMOS diode, opened in power-down |
| EN | input | VIN-level enable, active high |

## 3 Results

Every figure below comes from the extracted core: the regulator's benches
simulate Magic's extraction of layout/ea_core.tcl with wire capacitance,
beside the schematics of the pass device, the divider, the undervoltage
detector and the EN buffer (signoff prints "on the schematic" and names those
four cells). The table gives the worst figure over the corners that each row
names, read from spec/values.csv of `signoff run signoff/nevis_rail.toml` and
`signoff run signoff/ea_core.toml`, run on 2026-12-26 after `make layout`
with M9 at L of 2 um (design review record, section 6, W5); .ci/run on a
clean clone the same day printed the same figures. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
high R and C), ff_hot (1.98 V, 85 C, low R and C), ss_rclow (1.62 V, -20 C,
ss with low R and C) and ff_rchigh (1.98 V, 85 C, ff with high R and C). The
output sigma at the other corners comes from `signoff sim
signoff/nevis_rail.toml load --corner C --samples 30 -j 4` for each corner,
and the line regulation from `signoff sim signoff/nevis_rail.toml line
--corner C`, run the same day after `make layout`. Rows marked as the
project's own are not in the specification but are held the same way.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output error, typical | at most 5 mV | 0.194 mV | tt | extracted core |
| Output error, every corner, VIN 1.62 and 1.98 V | at most 10 mV | 1.22 mV | ff_rchigh, 1.98 V | extracted core |
| Load regulation, 0.1 to 2 mA | at most 3 mV | 0.97 mV | ff_rchigh | extracted core |
| Output sigma before trim, 1 mA, 30 mismatch samples | at most 4 mV | 1.92 mV at tt; ss_cold 1.87, ff_hot 1.93, ss_rclow 1.88 and ff_rchigh 1.91 mV, ff_hot the highest of the five | tt | extracted core |
| Phase margin, Tian's method at the pass gate, 0.1 and 2 mA | at least 50 deg | 59.6 deg | ff_hot, 0.1 mA | extracted core |
| Phase margin at ff with high R and C, 1.98 V, -20 C, 0.1 and 2 mA (project's own) | at least 50 deg | 59.5 deg | 2 mA | extracted core |
| Wake-up to within 1 % of final, 1 mA into 1.2 kOhm | at most 10 us | 8.85 us | ss_cold | extracted core |
| PSRR at 1 kHz, 2 mA, VIN 1.62 V | at most -45 dB | -66.6 dB | ff_rchigh | extracted core |
| PSRR at 10 kHz, 2 mA, VIN 1.62 V (stretch) | at most -30 dB | -51.4 dB | ff_rchigh | extracted core |
| Shutdown VIN current | at most 1 uA | 0.0116 uA | ff_hot | extracted core |
| Quiescent current, worst of 0.1, 1 and 2 mA | at most 35 uA | 24.4 uA | tt, 0.1 mA | extracted core |
| Output noise, 100 Hz to 100 kHz, from .noise (stretch) | at most 150 uVrms | 77.5 uVrms | ff_rchigh, 1 mA | extracted core |
| Model against transistors, output error over the load sweep | at most 1 mV | 0.124 mV | ff_rchigh | model against extracted core |
| Lowest 180 + phase below crossover (project's own) | at least 0 deg | 12.7 deg | ss_rclow, 0.1 mA | extracted core |
| Lowest 180 + phase below crossover at ss with low R and C, 1.98 V, 85 C, 0.1 mA (project's own) | at least 0 deg | 2.8 deg | 0.1 mA | extracted core |
| Lowest VOUT on a load step with 10 us edges (project's own) | at least 1.14 V | 1.1429 V | ff_rchigh | extracted core |
| Highest VOUT on a load step with 10 us edges (project's own) | at most 1.26 V | 1.2492 V | ff_rchigh | extracted core |
| Lowest VOUT on a load step with 1 us edges (project's own) | at least 1.14 V | **missed**: 0.8130 V | ff_hot | extracted core |
| Highest VOUT on a load step with 1 us edges (project's own) | at most 1.26 V | **missed**: 1.4706 V | ff_rchigh | extracted core |
| VOUT peak to peak before each step edge and at the end, 10 us and 1 us edges (project's own) | at most 1 mV | 0.0006 mV | ff_rchigh, 10 us | extracted core |
| Highest VOUT on a VIN ramp from 0 V with EN high, ramps of 1 us to 1 ms (project's own) | at most 1.26 V | 1.2019 V | ff_rchigh, 100 us | extracted core |
| Highest VOUT after an EN low pulse of 20 ns to 5 us (project's own) | at most 1.26 V | 1.2012 V | ff_rchigh, every pulse | extracted core |
| Highest VOUT on a VREF ramp from 0 to 0.6 V in 1 us to 1 ms, VIN up, EN high (project's own) | at most 1.26 V | 1.2012 V | ff_rchigh, every ramp | extracted core |
| Rising trip of the undervoltage detector, -20 and 85 C (project's own) | at most 1.62 V | 1.508 V | ss_cold, both temperatures | extracted core |
| Rising trip of the undervoltage detector, 30 mismatch samples (project's own) | at most 1.62 V | 1.523 V | tt, sample 18 | extracted core |
| Model against transistors in each of 30 mismatch samples, the model built from that sample's own block runs (project's own) | at most 0.1 mV | 0.0233 mV | tt, sample 2 | model against extracted core |
| Gain of the core alone from FB to the gate at 1 kHz (project's own, signoff/ea_core.toml) | 20 to 32 dB | 25.39 to 26.10 dB | ff_hot, ss_cold | extracted core |

The two load-step rows with 1 us edges are missed and stand in
signoff/pending: stage 2 is still class A, and four attempts at a fast gate
path are recorded in doc/notes/fast-gate-path.md. The loop row with that path
held active waits for it.

Figures recorded beside the rows, from the same runs:

- Wake-up to within 1 % at 1 mA into 1.2 kOhm, against a target of 5 us: tt
  7.67 us, ss_cold 8.85 us, ff_hot 6.64 us, ss_rclow 7.20 us, ff_rchigh
  8.05 us. The target is reached at no corner; the 10 us row holds at every
  one.
- Settling of VOUT to within 1 % of its next level, timed from the start of
  the edge, rising load then falling load: with 10 us edges 1.03 to 2.17 us
  and 11.05 to 12.63 us; with 1 us edges 3.27 to 5.27 us and 3.23 to 4.43 us.
- With 100 ns edges (`signoff sim signoff/nevis_rail.toml loadstep --corner
  tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --at tedge=100n`, run the same day)
  the loop does not hold VOUT: it falls to between -0.73 V (ss_cold) and
  -0.96 V (ss_rclow) and peaks at 1.55 V (ss_rclow) to 1.67 V (ff_rchigh). The bench's load is
  an ideal current source, which keeps drawing 2 mA from the 100 pF load as
  VOUT passes through 0 V; a resistive or transistor load would stop near
  0 V. No row is set on 100 ns edges.
- Line regulation at 1 mA over 1.62 to 1.98 V (`line`): 0.034 mV (ss_rclow)
  to 0.136 mV (ff_rchigh), 0.051 mV at tt; the specification sets no row on
  it.

The thinnest figures at the crossings of the ranges, from `make crossings`
and `make loop-crossings`, are in the design review record, section 4. The
loop holds at least 58.2 deg of phase margin at all 72 crossings of tt, ss
and ff with low, typical and high passives, both ends of supply and
temperature, and 0.1 and 2 mA. The datasheet, doc/datasheet.md,
gives the electrical characteristics at every corner, the curves, the
power-down and wake-up sequence, application notes, the behaviour under
abnormal conditions, and the error model with its Monte Carlo yield.

## 4 Layout

The error-amplifier core is drawn by one Magic script, layout/ea_core.tcl,
from the kit's device generators, and its blocks are joined in painted metal.
`make layout` builds build/ea_core.gds, and `make picture` renders the PNG
below with KLayout. The cell measures 262.5 by 165.6 um, 0.0435 mm2, read
from the bounding box of the built GDS.

![Drawn error-amplifier core](doc/img/ea_core_layout.png)

The input pair is split into fingers in a common-centroid row with dummies at
both ends, in one n-well tied to the common source. The mirror load and its
cascodes share columns in the same pattern. Stage 1's mirror returns to VSS
on a metal 2 strap under its sources, joined to VSS at both ends. The M11 and
M12 units sit in rows with dummies, and the NBIAS diode and the PBIAS leg's
sink are drawn as M12 units at the two ends of the M12 row. Cc and Cd are arrays of 16 MIM units each, with every bottom
plate on VOUT or VIN. The ports are labelled on metal 3 along the bottom edge
(FB, VSS, VIN, VOUT, GATE) and on metal 4 along the left edge (VREF, IBIAS,
ENF, ENBD, END).

signoff/ea_core.toml signs off the cell alone at tt, ss_cold and ff_hot:
DRC in the kit's KLayout deck and in Magic's full rules, LVS against the
block netlists, a capacitance-only extraction and row core_gain_1k, the gain
from FB to the pass gate at 1 kHz with the pass device and the divider as its
load (20 to 32 dB). A planted fault, tests/faults/mim_top_row_strap_missing.patch,
leaves the strap to the top row of every MIM array out of the script, and the
run must catch it in LVS. In signoff/nevis_rail.toml the core enters as its
extraction with wire capacitance, so every row of the regulator is simulated
on the drawn core. A run folder's cells.spice begins with "ea_core, extracted
by Magic".

## 5 Trimmed 20 mA variant

nevis_rail_20ma is a second top cell beside nevis_rail. It regulates the same
1.2 V from the same 1.62 to 1.98 V input, -20 to 85 C, into the same 100 pF
of cap_mim_m3_1, at 0.1 to 20 mA, and a 5-bit code trims VOUT after
manufacture. The bias mirror, stage 1, the power control and the divider
strings are nevis_rail's, unchanged. The pass device is ten times wider,
stage 2 drives ten times the gate capacitance and damps the pass gate with a
resistance that follows the load, a 31-step ladder at the FB point sets the
divider ratio, and a synthesised register holds the code. The variant is a
first cut on the schematic, and its core is not drawn yet.

```
                 VIN -------------------------------------------+----------------------+
                  |                                             |                      |
   IBIAS -->[ bias mirror ]--pbias, ncas-->[ stage 1 ] n1 [ stage 2 ]--gate--+--[ pass pfet 1400/0.18 ]--+--> VOUT
   EN ----->[ power control ]--clamps, nbias---------------->( sink )        |                           |  100 pF MIM
   VREF -------------------------------------> (+)                  Cd --dd--+-- Rf ------- VIN          |
                                                                             +-- Rx -- Mx -- VIN         |
                                                                                  (Mx gate on GATE)      |
                                      FB ----> (-) <----[ strings + 31-step ladder ]<--------------------+
                                                             ^ SEL[31:0], one NMOS switch a tap
   TRIM[4:0], TRIM_LOAD, RST_N -->[ trim_ctrl: 5-bit register, reset to 16, one-hot decoder ]
```

Mx is a triode pfet_01v8 whose source sits at VIN and whose gate is the pass
gate, so its conductance follows the pass device's transconductance. The
damping resistance from Cd to VIN falls from 10.5 kOhm at 0.1 mA to
1.6 kOhm at 20 mA at tt, with no bias current, and the local Miller loop
keeps its damping over the 200:1 load range with 29 pF of Cd. The design
note on the pass-gate damping gives the reasoning and the loop at 0.1, 1, 2,
5 and 20 mA at every corner.

The table lists the variant's blocks that differ from nevis_rail.

| Block | File | Content |
|---|---|---|
| pass device | pass_device_20ma.spice | pfet_01v8 1400/0.18 um in 280 fingers, estimated wire loads |
| stage 2 | stage2_20ma.spice | nevis_rail's stage 2 with a 1:6 mirror of 2/0.35 um devices onto 12 NBIAS sink units, Cd of 16 MIM units (29 pF) from the gate to dd, Rf of 16 kOhm from dd to VIN, and Mx 27/0.18 um with Rx of 1.3 kOhm across Rf |
| divider | divider_trim.spice | nevis_rail's two strings with 32 res_high_po units of 5.73/3.40 um (about 265 Ohm) between them, and one nfet_01v8 switch of 1/0.15 um from each of taps 0 to 31 to FB |
| trim logic | trim_ctrl.spice | sky130_fd_sc_hd cells, generated by scripts/trim_netlist.py from rtl/trim_ctrl.sv after synthesis by the stock OpenROAD flow's Yosys (`make trim`) |
| error-amplifier core | ea_core_20ma.spice | bias, stage 1, stage2_20ma and compensation |
| top cell | nevis_rail_20ma.spice | power control, ea_core_20ma, pass device, trim logic and divider |

### 5.1 Ports

The top cell nevis_rail_20ma has the ports below, in this order. TRIM[4:0]
appears in SPICE as TRIM0 to TRIM4.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V, also the trim logic's supply |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 0.1 to 20 mA, 100 pF MIM load outside the macro |
| VREF | input | 0.6 V reference, MOS gates only |
| IBIAS | input | 1 uA sunk into an NMOS diode, opened in power-down |
| EN | input | VIN-level enable, active high |
| TRIM[4:0] | input | VIN-level trim code, read at a rising TRIM_LOAD |
| TRIM_LOAD | input | VIN-level strobe, whose rising edge loads TRIM into the register |
| RST_N | input | VIN-level, active low, holds the register at code 16 |

### 5.2 Trim

The register keeps its code in power-down, because the logic runs from VIN
whether EN is high or low. The SoC loads the code once from its fuses after
RST_N has risen. Code 16 is the untrimmed output, codes below 16 lower VOUT
and codes above raise it, about 1.03 mV a code. A tap is selected by its own
switch, which carries no DC current because FB drives MOS gates only. The
register is reset asynchronously to 16 and is clocked by the rising edge of
TRIM_LOAD. Its decoder drives the 32 one-hot tap selects.

The table gives the ends of the range, from bench trim_span of the sign-off
run named in section 5.3. Over the five corners the span is at least 16.14 mV
down and 15.54 mV up.

| Code | Tap | VOUT change at tt |
|---|---|---|
| 0 | top of the ladder | -16.36 mV |
| 16 | midpoint | 0 |
| 31 | one unit above the lower string | +15.76 mV |

### 5.3 Results at typical

Every figure below comes from the schematic of the variant, with the trim
logic as the synthesised netlist of the kit's cells: the variant's core is
not drawn yet. The figures are read from spec/values.csv of `signoff run
signoff/nevis_rail_20ma.toml`, run by .ci/run on a clean clone on
2026-12-25, which ended SIGNOFF OPEN with every row met except the six of
signoff/pending (the variant's model and the five slack and routing rows of
the trim logic, which is synthesised but not yet placed and routed). The
table gives the figure at tt and the worst over the five corners of
section 3.

| Row | Limit | tt | Worst of five corners | Where |
|---|---|---|---|---|
| Output error, code 16, 0.1 to 20 mA | at most 5 mV at tt, 10 mV at every corner and VIN 1.62 and 1.98 V | 0.611 mV | 2.79 mV | ff_rchigh, 1.98 V |
| Load regulation, 0.1 to 20 mA | at most 3 mV | 0.315 mV | 1.43 mV | ff_rchigh |
| Output sigma before trim, 1 mA, 30 mismatch samples (seed 1) | at most 4 mV | 2.45 mV | | tt only |
| Output error after the trim search, 1 mA, each of 30 mismatch samples (seed 1) | at most 1 mV | 0.511 mV | | tt only, sample 6 |
| Trim span down from code 16 | at least 15 mV | 16.36 mV | 16.14 mV | ff_rchigh |
| Trim span up from code 16 | at least 15 mV | 15.76 mV | 15.54 mV | ff_rchigh |
| Phase margin, Tian's method at the pass gate, 0.1 and 20 mA | at least 50 deg | 57.0 deg | 54.3 deg | ss_rclow, 0.1 mA |
| Lowest 180 + phase below crossover, 0.1 and 20 mA (project's own) | at least 0 deg | 14.6 deg | 12.9 deg | ss_rclow, 0.1 mA |
| Wake-up to within 1 % of final, 1 mA into 1.2 kOhm | at most 10 us | 6.22 us | 7.19 us | ss_cold |
| PSRR at 1 kHz, 20 mA, VIN 1.62 V | at most -45 dB | -71.1 dB | -63.6 dB | ff_rchigh |
| PSRR at 10 kHz, 20 mA, VIN 1.62 V (stretch) | at most -30 dB | -54.2 dB | -51.4 dB | ff_rchigh |
| Shutdown VIN current, trim logic included | at most 1 uA | | 0.117 uA | ff_hot only |
| Quiescent current, worst of 0.1, 1 and 20 mA | at most 35 uA | 28.8 uA | | tt only, 0.1 mA |
| Output noise, 100 Hz to 100 kHz, 1 mA, from .noise (stretch) | at most 150 uVrms | 68.0 uVrms | 81.3 uVrms | ff_rchigh |
| Tap selects that differ from the model of the code, in Icarus | 0 | 0 | | no corners |
| Unknown output bits after reset, in Icarus | 0 | 0 | | no corners |

In the 30 trimmed samples of that run the search chose codes 11 to 20 and
measured a step of 1.018 to 1.028 mV. Before trim the same samples spread
from -4.61 to +4.89 mV at 1 mA. The quiescent bench prints each block's VIN
current at tt: the power control draws 0.94 uA, the bias mirror with the
bench's IBIAS source 3.01 uA, stage 1 7.99 uA, stage 2 14.94 uA at 0.1 mA
and 14.11 uA at 20 mA, the divider 1.95 uA through the pass device, and the
trim logic 0.4 nA. The loop at 1, 2 and 5 mA, between the rows' two loads,
is recorded in the design note on the pass-gate damping, from `signoff sim
signoff/nevis_rail_20ma.toml loop --at iload=100u,1m,2m,5m,20m` at the five
corners, with 56.3 deg as its lowest phase margin there (ss_rclow, 1 mA).

signoff/nevis_rail_20ma.toml also holds the planted fault
tests/faults/trim_reset_code.patch, which resets the register to code 15,
and row trim_logic_errors catches it. The committed gate netlist
circuit/trim_ctrl.spice must equal the one that `make trim` builds, which the
run's rebuilt check compares.

## 6 Use

The tools that the project needs are ngspice, Python 3 with numpy, scipy and
pytest (and matplotlib for `make curves`), Icarus Verilog, the OpenROAD flow
scripts under FLOW_HOME with their Yosys, the SKY130 kit under PDK_ROOT and
the sign-off command `signoff`.
signoff is the project's sign-off, and only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending with its reason.

```
make typ              # DC load and line sweeps, Tian loop gain, PSRR and wake-up at tt
make typ-20ma         # the 20 mA variant at tt, with the loop at five loads
make test             # the project's test command: pytest, layout, trim, then signoff run
make layout           # the drawn core into build/ea_core.gds
make trim             # the trim logic synthesised and typed out into build/trim
make yield            # Monte Carlo yield of the untrimmed output from the model
make sigma            # output sigma at tt over 100 samples of seeds 7 and 11
make wire-resistance  # load bench with wire resistance at tt and ff_hot
make curves           # the datasheet's curves into doc/img, after make yield
make abnormal         # abnormal surroundings at tt, ss_cold and ff_hot
make loop-crossings   # loop at every crossing of process, passives, supply and temperature
```

`make test` signs off signoff/ea_core.toml, signoff/nevis_rail.toml and
signoff/nevis_rail_20ma.toml in turn; .ci/run installs what it needs and
calls it, and on a clean clone with an empty HOME on 2026-12-26 it took
20 minutes on this machine's 8 cores and ended with ea_core SIGNOFF PASS and
both regulators SIGNOFF OPEN, with only the rows of signoff/pending failing.
`make yield`, `make sigma`, `make wire-resistance`, `make curves`, `make
abnormal`, `make crossings` and `make loop-crossings` run outside CI, and
their results are recorded in the datasheet and the design review record.

`make crossings` runs the load, loop, wake-up, load-step, VIN-ramp, EN-pulse
and undervoltage benches with each of the four outer corners at the other end
of the temperature and supply ranges from its own, outside CI. `make
loop-crossings` runs the loop bench at every crossing of tt, ss and ff with
low, typical and high passives, at both ends of supply and temperature, with
the corners of bench/crossing_corners.toml added to a copy of the
configuration. The open items are listed in signoff/pending, and the design
review record is doc/design_review.rst. Each design failure met on the way
has a note under doc/notes/.
