# nevis-rail datasheet

1.2 V, 2 mA capacitor-light LDO hard macro on SKY130 for an always-on domain.

## 1 Design

nevis-rail regulates 1.2 V at 0.1 to 2 mA into 100 pF of cap_mim_m3_1 from a
1.62 to 1.98 V input, over -20 to 85 C. It needs no external capacitor beyond
that on-chip MIM load. A 0.6 V reference and a 1 uA bias current come from
outside the macro. EN low puts it into a power-down state that draws leakage
only. Its main figure is the untrimmed output accuracy under mismatch, which
is set by a large low-VT input pair, a long-channel mirror load and a divider
of wide res_high_po units.

The loop has three gain stages and one Miller capacitor. A PMOS-input first
stage drives n1, a non-inverting second stage drives the pass gate, and the
inverting pfet_01v8 pass device drives VOUT. Cc in series with Rc runs from
VOUT back to n1, which is negative feedback because stage 2 does not invert.
Rd in series with Cd from the pass gate to VIN damps the local loop around
stage 2 at high frequency and draws no current.

```
                 VIN ------------------------------+---------------+
                  |                                |               |
   IBIAS -->[ bias mirror ]--pbias, ncas-->[ stage 1 ]  n1  [ stage 2 ]--gate--+--[ pass pfet ]--+--> VOUT
   EN ----->[ EN buffer   ]--clamps, nbias--------------------->( sink )       |                  |  100 pF MIM
   VREF --->[ UVLO ]--vin_ok-->^                                               |                  |
   VREF -------------------------------------> (+)                        Rd--Cd to VIN          |
                                      FB ----> (-) <----------[ divider 2:1 ]<-------------------+
                                      n1 <------ Rc ---- Cc <------------------------------------+
   \______________________ error-amplifier core, ea_core ____________________/
```

The blocks are listed below with their main devices.

| Block | Main devices |
|---|---|
| bias | IBIAS switch, NMOS diode, PBIAS and NCAS legs, power-down clamps |
| stage 1 | pfet_01v8_lvt pair of 60/4 um in a common-centroid row, 8 uA tail, cascoded NMOS mirror load |
| stage 2 | nfet_01v8_lvt common source of 10/2 um with 80 kOhm of degeneration, PMOS mirror 1:4 onto the gate, 8 uA sink |
| compensation | Cc of 24 pF (16 MIM units) with Rc of about 12 kOhm, Rd of 12 kOhm with Cd of 29 pF (16 MIM units) |
| pass device | pfet_01v8, 140/0.18 um in 28 fingers |
| divider | two strings of 13 res_high_po units of 1.41/100 um, 1.35 pF across the upper half |
| undervoltage detector | comparator of VIN x 8/20 against VREF |
| EN buffer | NAND of EN and VIN_OK, buffers and a transistor-level delay of the clamp release |

The error-amplifier core (bias, stage 1, stage 2 with Rd and Cd, and the
compensation) is drawn in 262.5 by 165.6 um, 0.0435 mm2, read from the
bounding box of the GDS that `make layout` builds. Stage 1's mirror returns
its current to VSS on a metal 2 strap of about 2.7 Ohm, joined to VSS at both
ends, and the NBIAS diode and the PBIAS sink are drawn as M12 units at the
two ends of the M12 row, with dummies. The pass device, the divider, the
undervoltage detector and the EN buffer are schematic cells with estimated
wire loads.

![Drawn error-amplifier core](img/ea_core_layout.png)

## 2 Pins

The top cell nevis_rail has the pins below, in this order.

| Pin | Type | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 0.1 to 2 mA, 100 pF cap_mim_m3_1 load outside the macro |
| VREF | input | 0.6 V reference, MOS gates only |
| IBIAS | input | 1 uA sunk into an NMOS diode, opened in power-down |
| EN | input | VIN-level enable, active high |

## 3 Operating conditions

The macro is specified under the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Load current | 0.1 | | 2 | mA |
| Load capacitance, cap_mim_m3_1 | | 100 | | pF |
| Reference VREF, source resistance up to 50 kOhm | | 0.6 | | V |
| Bias current IBIAS, from a PMOS mirror on VIN | | 1 | | uA |
| EN high level VIH | 0.7 VIN | VIN | | V |
| EN low level VIL | | 0 | 0.3 VIN | V |

The absolute maximum ratings below were not simulated for stress. They are
taken from the kit's device limits, the range over which the SkyWater SKY130
documentation (device details, 1.8V NMOS FET and 1.8V PMOS FET) states that
the SPICE models of the 1.8 V devices are valid: VDS and VGS from 0 to 1.95 V
and a body-to-source voltage from +0.3 to -1.95 V. Every transistor of the
macro is a 1.8 V device, and in power-down the pass device and the clamps
hold the whole of VIN, so VIN sets the rating of the supply pin. The input
pins see MOS gates and junctions to VSS and VIN.

| Parameter | Min | Max | Unit | Limit taken from |
|---|---|---|---|---|
| VIN to VSS | -0.3 | 1.98 | V | 1.95 V model range of the 1.8 V devices, exceeded by 30 mV at the top of the specified input range |
| VREF, EN, IBIAS to VSS | -0.3 | VIN + 0.3 | V | junctions forward biased beyond 0.3 V |
| VOUT to VSS | -0.3 | VIN + 0.3 | V | the pass device's drain junction to its n-well at VIN |
| Temperature, operating | -20 | 85 | C | specified range; no other range was simulated |

The specified input range reaches 1.98 V, 30 mV above the kit's 1.95 V
model range, so no margin above the specified supply can be given from the
kit, and the figures at 1.98 V rest on the models just outside their stated
range.

## 4 Electrical characteristics

Every figure in this section comes from the transistor-level benches of
signoff/nevis_rail.toml with the error-amplifier core simulated as Magic's
extraction of its layout, wire capacitance included, beside the schematics of
the pass device, the divider, the undervoltage detector and the EN buffer. The
run is `signoff run signoff/nevis_rail.toml` made on 2026-12-26 with M9 at
L of 2 um (section 1), SIGNOFF OPEN with the pending items of section 10, and
the figures are read from its spec/values.csv. .ci/run on a clean clone the
same day printed the same figures. The corners are listed below.

| Corner | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| ss_rclow | ss | 1.62 V | -20 C | low |
| ff_rchigh | ff | 1.98 V | 85 C | high |

The table gives the lowest, typical (tt) and highest figure over the five
corners. Rows marked with a limit are held by the sign-off.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Output voltage error | 0.1 to 2 mA, VIN 1.62 and 1.98 V, largest over the sweep | 0.17 | 0.19 | 1.22 | 10 (5 at tt) | mV |
| Load regulation | 0.1 to 2 mA | 0.19 | 0.30 | 0.97 | 3 | mV |
| Line regulation | 1.62 to 1.98 V, 1 mA | 0.034 | 0.051 | 0.136 | | mV |
| Output sigma before trim | 1 mA, 30 mismatch samples, fixed seeds | 1.87 | 1.92 | 1.93 | 4 at tt | mV |
| Phase margin | 0.1 and 2 mA, Tian's method at the pass gate | 59.6 | 64.3 | 64.8 | at least 50 | deg |
| Lowest 180 + phase below crossover | 0.1 and 2 mA | 12.7 | 15.9 | 20.9 | at least 0 | deg |
| Wake-up from EN to within 1 % | 1 mA into 1.2 kOhm | 6.64 | 7.67 | 8.85 | 10 | us |
| PSRR at 1 kHz | 2 mA, VIN 1.62 V | -75.2 | -72.1 | -66.6 | -45 | dB |
| PSRR at 10 kHz | 2 mA, VIN 1.62 V | -57.3 | -54.4 | -51.4 | -30 (stretch) | dB |
| Quiescent current | worst of 0.1, 1 and 2 mA, load excluded | 22.9 | 24.4 | 25.8 | 35 at tt | uA |
| Shutdown VIN current | EN low | 0.00006 | 0.0001 | 0.0116 | 1 at ff_hot | uA |
| Output noise | 100 Hz to 100 kHz, 1 mA, reference excluded, the bench's IBIAS source included (section 9), from .noise | 55.8 | 65.7 | 77.5 | 150 (stretch) | uVrms |
| Load step, lowest VOUT | 0.1 to 2 mA in 10 us | 1.1429 | 1.1582 | 1.1690 | at least 1.14 | V |
| Load step, highest VOUT | 2 to 0.1 mA in 10 us | 1.2199 | 1.2308 | 1.2492 | at most 1.26 | V |
| Undervoltage release, rising VIN | -20 and 85 C | 1.507 | 1.508 | 1.508 | at most 1.62 | V |

The sign-off run holds the output sigma at tt only; its figures at the
other corners, in the Min and Max columns, come from `signoff sim
signoff/nevis_rail.toml load --corner C --samples 30 -j 4` for each corner,
and the line regulation from `line --corner C`, run the same day on the
same core with the load and line benches' gmin stepping allowed 200
iterations a step (design note "Load sweep points taken from a transient
fallback at ss corners").
The output sigma rests on 30 samples in the row. Over 100 samples of each
of two further seeds on the extracted core (`signoff sim
signoff/nevis_rail.toml load --corner tt --samples 100 --seed S -j 3`, S = 7
and 11, load bench at reltol 1e-5) the sigma of VOUT at 1 mA and its
two-sided 95 % interval from the chi-square distribution are as below. The
interval assumes normal samples.

| Samples | Mean | Sigma | 95 % interval of sigma | Skewness | Lowest and highest |
|---|---|---|---|---|---|
| 30, row output_sigma | -0.48 mV | 1.92 mV | 1.53 to 2.58 mV | +0.90 | -4.05 and +5.32 mV |
| 100, seed 7 | +0.12 mV | 2.66 mV | 2.34 to 3.10 mV | -0.07 | -5.64 and +6.62 mV |
| 100, seed 11 | +0.25 mV | 2.57 mV | 2.26 to 2.98 mV | +0.33 | -4.94 and +6.77 mV |
| 200, both seeds | +0.19 mV | 2.61 mV | 2.38 to 2.90 mV | +0.11 | -5.64 and +6.77 mV |

The pooled skewness of 0.11 is within the standard error of about 0.17 that
200 normal samples give, so no skew of the spread is resolved. The 30
samples of the row give a low draw: their interval ends at 2.58 mV, just
under the pooled 2.61 mV. Every one of the 200 samples stays within 6.94 mV
of 1.2 V at every load from 0.1 to 2 mA (largest, sample 97 of seed 11).

Quiescent current and supply rejection at each corner are listed below,
because a system budget needs them at more than the corners where the
specification sets a row.

| Corner | Iq at 0.1 mA (uA) | Iq at 2 mA (uA) | PSRR 1 kHz (dB) | PSRR 10 kHz (dB) | Shutdown (uA) |
|---|---|---|---|---|---|
| tt | 24.38 | 23.87 | -72.1 | -54.4 | 0.00010 |
| ss_cold | 22.91 | 22.39 | -71.0 | -53.0 | 0.00006 |
| ff_hot | 25.80 | 25.25 | -72.7 | -55.6 | 0.0116 |
| ss_rclow | 23.63 | 23.11 | -75.2 | -57.3 | 0.00006 |
| ff_rchigh | 25.12 | 24.56 | -66.6 | -51.4 | 0.0116 |

Supply rejection was also read from 10 Hz to 100 MHz, at 20 points a decade,
at VIN 1.62 V and both ends of the load range (`signoff sim
signoff/nevis_rail.toml psrr --corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh
--at vdd=1.62 --at iload=100u,2m --samples 0 -j 4`, extracted core with M9
at L of 2 um). The table gives the figures at 1 and 10 kHz and the
weakest point of each sweep, where VOUT follows VIN most closely.

| Corner | Load | 1 kHz | 10 kHz | Weakest point | At |
|---|---|---|---|---|---|
| tt | 0.1 mA | -73.6 dB | -55.8 dB | -16.2 dB | 0.89 MHz |
| tt | 2 mA | -72.1 dB | -54.4 dB | -10.4 dB | 10.0 MHz |
| ss_cold | 0.1 mA | -73.0 dB | -54.6 dB | -15.6 dB | 1.26 MHz |
| ss_cold | 2 mA | -71.0 dB | -53.0 dB | -8.5 dB | 10.0 MHz |
| ff_hot | 0.1 mA | -73.3 dB | -57.0 dB | -15.1 dB | 0.89 MHz |
| ff_hot | 2 mA | -72.7 dB | -55.6 dB | -10.7 dB | 8.9 MHz |
| ss_rclow | 0.1 mA | -77.6 dB | -58.9 dB | -14.3 dB | 1.26 MHz |
| ss_rclow | 2 mA | -75.2 dB | -57.3 dB | -8.9 dB | 10.0 MHz |
| ff_rchigh | 0.1 mA | -65.3 dB | -52.5 dB | -16.5 dB | 0.63 MHz |
| ff_rchigh | 2 mA | -66.6 dB | -51.4 dB | -10.7 dB | 8.9 MHz |

The weakest point lies near the loop's crossover, where the loop gain no
longer holds VOUT. Rejection is weaker than -20 dB from 0.2 to 40 MHz at
2 mA and from 0.3 to 5 MHz at 0.1 mA over the five corners, so ripple on VIN
in that band must be filtered ahead of the macro where the load needs it. At
100 MHz it is back at -27 to -47 dB. At ff_rchigh the
rejection at 1 kHz is weaker at 0.1 mA (-65.3 dB) than at 2 mA, where the row
psrr_1k is held.

The quiescent and shutdown columns come from `signoff sim
signoff/nevis_rail.toml quiescent --corner C` and `shutdown --corner C`, and
the line regulation from `line --corner C`, run on 2026-12-26 on the extracted
core, because the sign-off run holds those rows at one corner only.

**Total accuracy.** Over process, supply, temperature, load and mismatch
together, VOUT stays within 7.97 mV (0.66 %) of 1.2 V. The figure is the
largest |VOUT - 1.2 V| at any load from 0.1 to 2 mA when each of the 200
mismatch samples at tt of the table above (seeds 7 and 11) is moved by the
difference between the systematic load curve of each corner at VIN 1.62 V,
its own VIN and 1.98 V and that of tt (`signoff sim signoff/nevis_rail.toml
load` at each corner of the sign-off run, extracted core with M9 at L of
2 um). The largest case is sample 97 of seed 11 moved to ff_rchigh at
1.98 V. It assumes that mismatch and the corner add. All 200 samples lie
within it, so at least 98.5 % of parts lie within 7.97 mV at 95 % confidence
(one-sided Clopper-Pearson bound). The systematic part alone reaches
1.22 mV at ff_rchigh and 1.98 V.

**Load regulation under mismatch.** The row load_regulation holds the
systematic span of VOUT from 0.1 to 2 mA at each corner. Under mismatch at
tt the span is 0.22 to 0.48 mV over the 200 samples above (`make sigma`,
run on 2026-12-26), with a mean of 0.30 mV and a sigma of 0.04 mV. At
ff_rchigh, where the systematic span is largest (0.97 mV), 30 samples
(`signoff sim signoff/nevis_rail.toml load --corner ff_rchigh --samples 30
-j 4`) give 0.61 to 2.24 mV, with a mean of 1.11 mV and a sigma of 0.36 mV.
The largest, sample 2, lies 0.76 mV under the 3 mV of the row, and a normal
tail with that mean and sigma puts under one part in a million above 3 mV at
that corner. The row holds the span without mismatch only. The output sigma
at ff_rchigh in the same run is 1.91 mV.

**Dropout.** VIN was lowered from its corner value to 1.1 V in 2 ms with EN
tied to VIN and a current sink on VOUT (`signoff sim signoff/nevis_rail.toml
dropout --corner tt,ss_cold,ff_hot --at iload=100u,1m,2m --samples 0 -j 4`,
extracted core with M9 at L of 2 um). The bench also runs a copy of the regulator
whose undervoltage detector output is tied to VIN, so that the loop alone
sets the dropout. The table gives VIN where VOUT has fallen 1 % below its
value before the fall, and the dropout voltage of the loop alone (VIN - VOUT
at that point).

| Corner | Load | VIN at 1 % low, as delivered | VIN at 1 % low, loop alone | Dropout voltage, loop alone |
|---|---|---|---|---|
| tt | 0.1 mA | 1.432 V | 1.196 V | 0.007 V |
| tt | 1 mA | 1.432 V | 1.253 V | 0.065 V |
| tt | 2 mA | 1.432 V | 1.308 V | 0.120 V |
| ss_cold | 0.1 mA | 1.433 V | 1.200 V | 0.011 V |
| ss_cold | 1 mA | 1.433 V | 1.273 V | 0.085 V |
| ss_cold | 2 mA | 1.433 V | 1.337 V | 0.149 V |
| ff_hot | 0.1 mA | 1.431 V | 1.194 V | 0.006 V |
| ff_hot | 1 mA | 1.431 V | 1.240 V | 0.053 V |
| ff_hot | 2 mA | 1.431 V | 1.288 V | 0.101 V |

As delivered, the undervoltage detector's falling trip (about 1.43 V) sets
the lowest usable VIN at every load, 96 to 143 mV above the VIN at which the
loop itself runs out of headroom at 2 mA. Below the trip the macro powers
down and VOUT decays through its load.

## 5 Typical curves

The curves below are drawn by scripts/plot_curves.py (`make curves`) from
`signoff sim signoff/nevis_rail.toml` runs of the benches on 2026-12-26, each
with the extracted core with M9 at L of 2 um (section 1). Every picture names
its command in its footnote.

The return ratio at the pass gate (Tian's method) at 0.1 and 2 mA is shown
below for tt and for ff_hot, which has the lowest phase margin of the five
corners (59.6 deg at 0.1 mA).

![Loop gain and phase](img/loop_gain.png)

Supply rejection from 10 Hz to 100 MHz at 2 mA and VIN 1.62 V is shown for tt
and ff_rchigh.

![Supply rejection](img/psrr.png)

Rejection is weakest between 0.6 and 10 MHz, at -8.5 dB at worst (section 4),
so supply ripple there reaches VOUT almost unattenuated.

VOUT against load current and against VIN is shown at the five corners.

![Load regulation](img/load_regulation.png)

![Line regulation](img/line_regulation.png)

The wake-up from a rising EN at 1 mA into 1.2 kOhm is shown at the five corners.

![Wake-up](img/wakeup.png)

The load steps of 0.1 to 2 mA and back with 10 us and 1 us edges are shown at
tt and ff_hot. The 1 us steps leave the 1.14 to 1.26 V window (section 7).

![Load steps](img/load_step.png)

The output noise density at 1 mA from 100 Hz to 100 kHz, from .noise with a
noiseless reference, is shown at tt.

![Output noise density](img/noise.png)

## 6 Power-down and wake-up

With EN low the bias block opens IBIAS and pulls PBIAS to VIN and NBIAS and
NCAS to VSS, stage 2 opens the source of its input device and pulls the pass
gate to VIN, and n1 is tied to VOUT so that Cc holds no charge. No node
floats, and VOUT decays through its load. The macro then draws 0.0116 uA from
VIN at ff_hot and ff_rchigh, and 0.1 nA or less at the other corners
(section 4).

A rising EN wakes the regulator in a fixed sequence. The IBIAS switch closes
first while NBIAS is still clamped, so that the charge which the external
source left on the IBIAS pin drains through the clamp. About 50 ns later a
transistor-level delay in the EN buffer releases the other clamps together.
VOUT then rises at the rate that stage 2 can pull the pass gate down, and
settles to within 1 % of its final value 6.64 to 8.85 us after EN at 1 mA
into 1.2 kOhm (row wakeup, 10 us), and 6.63 to 9.06 us at 0.1 mA into
12 kOhm, the slowest at ss_cold (`signoff sim signoff/nevis_rail.toml wakeup
--corner tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --samples 0 -j 4`, and the same
with `--at iload=100u,2m`, on the core with M9 at L of 2 um). The target of
5 us is not reached at any corner, and stands in the pending list. VOUT does
not overshoot on wake-up: its peak is 1.1996 to 1.2005 V over the five
corners at 1 mA, and at most 1.2012 V at 0.1 mA. A falling EN engages every
clamp at once.

The undervoltage detector holds the same power-down state while VIN is below
about 1.51 V, so a supply that ramps up with EN already high wakes the
regulator as a rising EN does. The project's own rows hold VOUT under 1.26 V
for each sequence that an integrator can apply, at every corner.

| Sequence | Cases | Highest VOUT | Where |
|---|---|---|---|
| VIN ramp from 0 V with EN tied to VIN, 0.1 mA | ramps of 1 us to 1 ms | 1.2019 V | ff_rchigh, 100 us |
| EN low pulse during regulation, 0.1 mA | 20 ns to 5 us | 1.2012 V | ff_rchigh |
| VREF ramp from 0 to 0.6 V with VIN up and EN high, 0.1 mA | 1 us to 1 ms | 1.2012 V | ff_rchigh |

The undervoltage detector releases at 1.507 to 1.508 V at -20 and 85 C over
the five corners, and at 1.491 to 1.523 V over 30 mismatch samples at tt. It
falls again at about 1.42 V.

## 7 Application notes

**EN.** EN is a CMOS input referred to VIN, and is best driven to VIN and to
VSS. It was simulated through 1 kOhm with 10 ns edges. The EN buffer switches
at the levels below, with no hysteresis, from DC sweeps of EN up and down
with a 1 mA load (`signoff sim signoff/nevis_rail.toml en_input --corner
tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --samples 0 -j 4`, extracted core with
M9 at L of 2 um; mismatch was not simulated). The pin draws no DC
current in the models, since it sees MOS gates only, and its capacitance is
read from an AC point at 1 MHz.

| Corner | VIN | Switching level, rising and falling | Pin capacitance, EN low | Pin capacitance, EN high |
|---|---|---|---|---|
| tt | 1.8 V | 0.725 V | 6.8 fF | 11.1 fF |
| ss_cold | 1.62 V | 0.655 V | 6.8 fF | 11.1 fF |
| ff_hot | 1.98 V | 0.785 V | 6.9 fF | 11.1 fF |
| ss_rclow | 1.62 V | 0.655 V | 6.8 fF | 11.1 fF |
| ff_rchigh | 1.98 V | 0.785 V | 6.9 fF | 11.1 fF |

The switching level lies at 0.40 VIN at every corner. VIH of 0.7 VIN and VIL
of 0.3 VIN (section 3) keep 0.17 V or more from it. An EN held between the
rails is treated in section 8.

**VREF.** The reference sees MOS gates only, of the input pair and of the
undervoltage comparator, so its source may be resistive. The benches drive it
through 50 kOhm with 2 pF at the pin. Any offset or noise of the reference
appears at VOUT multiplied by two, and the output noise figures of section 4
exclude it. The reference may start after the supply (section 6).

At wake-up charge couples onto VREF from the MOS gates on it. Through the
largest allowed source, 50 kOhm with 2 pF at the pin, the pin rises by 37 to
50 mV and dips by 9 to 19 mV against its level before EN at 1 mA (wakeup
bench, `signoff sim signoff/nevis_rail.toml wakeup --corner
tt,ss_cold,ff_hot,ss_rclow,ff_rchigh --samples 0 -j 4`, extracted core with
M9 at L of 2 um). At 0.1 and 2 mA (`--at iload=100u,2m`) the kick is the
same within 0.2 mV, and wake-up takes up to 9.06 us at 0.1 mA into 12 kOhm
(ss_cold). A reference shared with other
circuits sees this kick, and a source of lower impedance or more pin
capacitance reduces it.

| Corner | VREF rise at 1 mA | VREF dip at 1 mA | Wake-up to 1 %, 1 mA into 1.2 kOhm |
|---|---|---|---|
| tt | 39.1 mV | 9.8 mV | 7.67 us |
| ss_cold | 37.1 mV | 9.2 mV | 8.85 us |
| ff_hot | 49.8 mV | 19.5 mV | 6.64 us |
| ss_rclow | 37.7 mV | 9.7 mV | 7.20 us |
| ff_rchigh | 49.1 mV | 14.7 mV | 8.05 us |

**IBIAS.** The macro sinks 1 uA into an NMOS diode. The benches feed it from a
pfet_01v8 mirror of 4/4 um on VIN, with 0.5 pF at the pin. In power-down the
pin is opened, so the external source draws nothing and its output rises to
VIN, which the wake-up sequence drains.

**Load capacitance.** The loop is compensated for 100 pF of cap_mim_m3_1 on
VOUT, placed next to the macro. The phase margin holds with this capacitor at
both ends of the kit's capacitor corner. Other values were not simulated.

**Load transients.** A load step of 0.1 to 2 mA and back is held within 1.14
to 1.26 V with edges of 10 us at every corner (lowest 1.1429 V, highest
1.2492 V, both at ff_rchigh). Faster edges are not held. With 1 us edges VOUT
falls to 0.813 V (ff_hot) and rises to 1.471 V (ff_rchigh). With 100 ns
edges the bench's current-source load pulls VOUT through 0 V (to -0.73 to
-0.96 V) before the loop recovers, and VOUT then peaks at 1.55 to 1.67 V
(`loadstep --at tedge=100n` at each corner). A load that can
switch faster than 10 us needs a larger output capacitor, which was not
simulated, or a slower enable of the load. VOUT settles to within 1 % 1.03 to
2.17 us after the start of a rising 10 us edge and 1.05 to 2.63 us after the
end of a falling one (loadstep bench at each corner).

## 8 Abnormal conditions

The abnormal-conditions bench (bench/abnormal.sp) applies each fault below
after 10 us of regulation at 1 mA into 1.2 kOhm and 100 pF, and reads VOUT
and the VIN pin current as averages over the last 5 us of a 110 us run. It
runs outside CI, as `make abnormal`, which calls `signoff sim
signoff/nevis_rail.toml abnormal --corner C --at case=1,2,3,4,5,6` for tt,
ss_cold and ff_hot. The figures come from that run on 2026-12-26 with the
extracted core with M9 at L of 2 um. The VIN current excludes the external bias source.

| Condition | tt VOUT | tt IVIN | ss_cold VOUT | ss_cold IVIN | ff_hot VOUT | ff_hot IVIN |
|---|---|---|---|---|---|---|
| IBIAS open | 0.0000 V | 0.94 uA | 0.0004 V | 0.94 uA | 0.00001 V | 1.35 uA |
| VREF held at 0 V | 0.184 V | 175 uA | 0.114 V | 116 uA | 0.100 V | 106 uA |
| EN held at VIN/2 | 1.2000 V | 1023.5 uA | 1.2002 V | 1021.7 uA | 1.1996 V | 1029.4 uA |
| VIN rising to 1.45 V, under the rising trip | 0.0000 V | 0.42 uA | 0.0000 V | 0.37 uA | 0.0000 V | 0.49 uA |
| VIN falling to 1.45 V, above the falling trip | 1.1999 V | 1021.5 uA | 1.1997 V | 1014.3 uA | 1.1995 V | 1022.0 uA |

**IBIAS open.** With no bias current the stages carry none, the pass gate
rests near VIN (1.976 V at ff_hot) and VOUT is held at 0 V by its load. The bench reads this case
from the operating point with the pin open from the start. An IBIAS that
opens during regulation leaves the bias gates charged, and VOUT then falls
only as they leak away: at tt it read 0.807 V after 100 us and 0.694 V after
10 ms, still falling, in a run on the core with M9 at L of 4 um that was not
repeated. The output is therefore undefined for a long time after
a bias failure, and a system that needs a defined state must pull EN low.

**VREF at 0 V.** The undervoltage detector compares VIN with VREF, so it
reports VIN good and the loop runs. It does not pull VOUT to 0 V. With both
inputs near VSS the first stage leaves its operating range, and VOUT rests at
0.10 to 0.18 V with the pass gate partly on (1.40 V on the gate at ff_hot).
The mechanism was not analysed further. A reference that is not yet up
must be paired with EN low if VOUT has to stay at 0 V.

**EN at half of VIN.** The EN buffer resolves the level as high, the macro
regulates normally and draws at most 5.3 uA more than in regulation
(ff_hot). The extra current was not traced to a device.

**VIN just under the undervoltage trip.** From below, the detector holds the
macro in power-down, which draws 0.37 to 0.49 uA. From above, VIN at 1.45 V
lies between the falling trip (about 1.42 V) and the rising trip (1.51 V), so
the detector stays released and the macro regulates 1.1995 to 1.1999 V at
1 mA, below the specified input range.

**Output short.** VOUT was shorted to VSS by an ideal switch of 0.1 Ohm for
20 us and then released (bench stimulus, not part of the macro). Nothing
limits the pass current, so the short draws 11.6 to 29.4 mA from VIN, which the
supply and the VIN wiring must carry. After release VOUT overshoots well above
1.26 V, because the loop has saturated during the short with the gate at VSS
and Cc charged. It recovers to within 1 % in about 6 us.

| Corner | VIN current during the short | VOUT during the short | Peak VOUT after release | Recovery to 1 % |
|---|---|---|---|---|
| tt | 20.1 mA | 2.0 mV | 1.745 V | 6.04 us |
| ss_cold | 11.6 mA | 1.2 mV | 1.561 V | 6.12 us |
| ff_hot | 29.4 mA | 2.9 mV | 1.929 V | 5.72 us |

A load that can short VOUT needs a current limit and an overshoot clamp,
which this macro does not have.

## 9 Error model and yield

A Python model under model/ predicts the output error from four block
figures: the error amplifier's input offset Vos at a reference gate voltage,
its gain A from FB to the pass gate, the divider ratio beta, and the pass
device's current against its gate voltage at VOUT = 1.2 V, with its
transconductance gm and output conductance gds.

    FB   = VREF + Vos + (Vg - Vg_ref) / A
    T    = beta A gm / (gds + G_div)
    VOUT = 1.2 V + (FB / beta - 1.2 V) T / (1 + T)

The gate voltage Vg at each load follows from the pass device's curve at the
load plus the divider current. The model bench (`signoff sim
signoff/nevis_rail.toml model --corner C`, a command bench run by the
sign-off at every corner) simulates the blocks, with the extracted core and
the pass gate as its load, then runs the whole regulator's load sweep from
0.1 to 2 mA, and prints the largest difference between the two over the
sweep. The figures below come from `signoff sim signoff/nevis_rail.toml model
--corner C --samples 0 -j 1` at each corner on the core with M9 at L of
2 um, the first steps of `make yield`, run on 2026-12-26. The VOUT columns give
VOUT - 1.2 V at 1 mA.

| Corner | Model error | Vos | Loop gain 0.1 mA | Loop gain 2 mA | VOUT model | VOUT transistors | Noise estimate | Noise transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 0.012 mV | -0.005 mV | 84.7 dB | 83.7 dB | -0.009 mV | -0.009 mV | 66.7 uVrms | 65.8 uVrms |
| ss_cold | 0.006 mV | 0.085 mV | 86.3 dB | 82.5 dB | 0.169 mV | 0.169 mV | 63.9 uVrms | 63.1 uVrms |
| ff_hot | 0.043 mV | -0.219 mV | 79.7 dB | 81.0 dB | -0.437 mV | -0.437 mV | 69.4 uVrms | 68.5 uVrms |
| ss_rclow | 0.004 mV | -0.111 mV | 88.5 dB | 84.6 dB | -0.223 mV | -0.223 mV | 56.4 uVrms | 55.9 uVrms |
| ff_rchigh | 0.124 mV | 0.258 mV | 73.5 dB | 76.5 dB | 0.515 mV | 0.515 mV | 78.8 uVrms | 77.5 uVrms |

The row model_agreement holds the model error to at most 1 mV at every
corner. The largest error, 0.12 mV at ff_rchigh, comes from taking the
core's gain at the 1 mA gate voltage for the whole sweep, where it rises from
53.9 to 58.6 dB across the gate range. The model's loop gain agrees with
Tian's method within 0.1 dB at tt (84.71 and 83.70 dB at 0.1 and 2 mA from
`signoff sim signoff/nevis_rail.toml loop --corner tt --at iload=100u,2m
--samples 0 -j 2`). Row model_every_sample holds the model to each of 30
mismatch samples at tt, each built from that sample's own block runs,
within 0.1 mV. `signoff sim signoff/nevis_rail.toml model --corner tt
--samples 30 -j 2` met it with 0.009 to 0.023 mV. A model that ignored the
sample would miss by at least half the sample's own load regulation, 0.12 mV
or more, and by the sample's offset besides.

The noise part is an estimate from .noise. The core's noise referred to FB,
the divider's noise at FB and the noise of the bench's IBIAS source are each
taken through the closed-loop gain from FB to VOUT, from an AC run with the
loop opened at FB, and integrated from 100 Hz to 100 kHz. The IBIAS source
is the kit PMOS mirror of the testbench, outside the macro, so its share
belongs to the bias current that the SoC supplies. At tt the macro's core
gives 58.5 uVrms and the divider 28.7 uVrms, and the bench's IBIAS source
adds 14.0 uVrms, of the 66.7 uVrms total (model bench at tt, from the
steps of `make yield`). The macro's own share is 65.2 uVrms.

`make yield` draws 100,000 samples from the model at each corner, with numpy
seed 1. Each corner keeps the offset, ratio and load error of its own model
bench run. The offset and the ratio of the 30-sample mismatch run of the
model bench at tt are taken as pairs, as deviations from the tt run without
mismatch, because the two are correlated (r = +0.39 in these samples). The
draws resample the pairs with a normal kernel of their own covariance (a smoothed
bootstrap), which keeps their mean and covariance and most of their skew.
A draw or a sample counts as good if VOUT stays within the band at every
load from 0.1 to 2 mA.

The share of draws inside a band rests on the shape drawn from 30 samples,
and is only a point estimate. The yield is therefore stated as a lower bound
from the count of samples inside the band, the one-sided Clopper-Pearson
bound at 95 % confidence, with each of the 30 samples moved to the corner's
systematic figures. The table gives the run of `python3 -m model.montecarlo`
on the model runs above, the 30-sample run and the 200 load-bench samples of
section 4 (the same steps as `make yield` after `make sigma`).

| Corner | Mean at 1 mA | Sigma at 1 mA | Draws within 1 % | Samples within 1 % | Yield within 1 %, at least |
|---|---|---|---|---|---|
| tt | -0.473 mV | 1.924 mV | 100,000 of 100,000 | 30 of 30 | 90.5 % |
| ss_cold | -0.313 mV | 1.914 mV | 100,000 of 100,000 | 30 of 30 | 90.5 % |
| ff_hot | -0.912 mV | 1.919 mV | 100,000 of 100,000 | 30 of 30 | 90.5 % |
| ss_rclow | -0.701 mV | 1.911 mV | 100,000 of 100,000 | 30 of 30 | 90.5 % |
| ff_rchigh | +0.032 mV | 1.913 mV | 100,000 of 100,000 | 30 of 30 | 90.5 % |

The 2 % band gives the same counts. At tt the 200 load-bench samples of seeds
7 and 11 all lie within 1 % at every load (the largest is 6.94 mV), which
bounds the yield within 1 % at tt at 98.5 % or more at 95 % confidence. That
is the most that 200 samples can show: a bound of 99.9 % would need about
3,000 samples with none outside. The model predicts a sigma of 1.924 mV at
tt, against 1.920 mV from the same 30 samples of the transistors and 1.920 mV
from the model sample by sample. Its largest error over the load sweep in any
of the 30 samples is 0.023 mV. The 30 samples are a low draw against the
200 load-bench samples, whose pooled sigma is 2.61 mV (section 4).

The histogram below is from `make curves` of 2026-12-26, on the extracted
core with M9 at L of 2 um. It shows VOUT - 1.2 V at 1 mA over the 30
fixed-seed mismatch samples of the load bench at tt, the draw of the
output_sigma row (mean -0.48 mV, sigma 1.92 mV), with the density of the
model's 100,000 joint draws at tt from the `make yield` steps of the table
above, counted in 0.25 mV bins (mean -0.47 mV, sigma 1.92 mV).

![Output error under mismatch](img/output_error_histogram.png)

## 10 Verification summary

CI runs .ci/run on a clean clone, which installs the Python packages and calls
`make test`. That runs the pytest tests of the Tian measurement and of the
model, builds the drawn core with `make layout`, and then signs off two
configurations. Only a run whose last line reads SIGNOFF PASS is signed off.

| Configuration | What it checks |
|---|---|
| signoff/ea_core.toml | the drawn core alone at tt, ss_cold and ff_hot: DRC in the kit's KLayout deck and in Magic, LVS against the block netlists, a capacitance-only extraction, row core_gain_1k, and the layout fault |
| signoff/nevis_rail.toml | every row of the regulator at the five corners on the extracted core, the loop at the two thinnest crossings of the ranges, 30 fixed-seed mismatch samples for output_sigma, the undervoltage trip and model_every_sample, the model bench at every corner, and the two circuit faults |

The planted faults are patches that the sign-off applies to a copy of the
project. Each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/divider_short_string.patch | the lower divider string one unit short | row vout_typical |
| tests/faults/pass_device_min_length.patch | pass device drawn at L = 0.15 um; it also lowers the model's loop gain at 0.1 mA from 83.5 to 75.3 dB at tt | row shutdown_current (4.38 uA at ff_hot) |
| tests/faults/mim_top_row_strap_missing.patch | the strap to the top row of every MIM array left out of the layout script | LVS of ea_core |

Runs too long for CI are make targets, and their results are recorded here
and in the design review record: `make crossings` (each outer corner at the
other end of the temperature and supply ranges, design review record,
section 4), `make loop-crossings` (the loop at every crossing of process,
passives, supply and temperature, the same section), `make sigma` (100 load-bench samples of each of two seeds,
section 4), `make yield` (section 9), `make wire-resistance` (the load bench
on the core extracted with wire resistance, design review record, section
6.1), `make abnormal` (section 8) and `make curves` (section 5).

The macro holds no synthesised logic. EN is combined with the undervoltage
detector's output in a transistor-level NAND and buffered in transistors,
because one gate and a delay need no clocked state, and a standard-cell block
would bring its own supply and a digital flow into an analog macro. The
transistors of the EN buffer are simulated in every bench. For this reason
the sign-off of nevis_rail prints its logic, arcs, reference and Liberty
checks as not applicable: the macro has no Liberty or timing views, and it is
judged by its transistor-level rows.

The items below were not run. The pass device, the divider, the undervoltage
detector and the EN buffer are not drawn, so they are simulated as schematics
with estimated wire loads. The sign-off notes that antenna and density rules
are not run on the core. The noise figures are estimates from .noise.

The open items stand in signoff/pending as listed below.

| Item | Reason |
|---|---|
| load_step_min_1us, load_step_peak_1us | stage 2 is class A, so a load edge of 1 us takes VOUT to 0.813 V and 1.471 V (section 7); four attempts at a fast gate path are recorded in doc/notes/fast-gate-path.md, and none was merged |
| fast_path_active_margin | the loop row with the fast gate path held active waits for a merged path |
| wakeup_target_5us | wake-up takes 6.64 to 8.85 us at 1 mA into 1.2 kOhm against the 5 us target, set by the same class-A slew of the gate; the 10 us row is met |

The state of sign-off on 2026-12-26 is given below. `signoff run
signoff/ea_core.toml` and `signoff run signoff/nevis_rail.toml` are from
.ci/run on a clean clone, and the release run was made once in the working
checkout, where the locked limits could be compared.

| Run | Verdict | Open or failed |
|---|---|---|
| signoff run signoff/ea_core.toml | SIGNOFF PASS | none |
| signoff run signoff/nevis_rail.toml | SIGNOFF OPEN, 22 of 24 rows met | load_step_min_1us and load_step_peak_1us, both pending |
| signoff run signoff/nevis_rail.toml --release | SIGNOFF FAIL | the same two rows, which a release does not accept as pending; the lock check passed |

nevis-rail is therefore not signed off for release. The two load-step rows
with 1 us edges are rows of the project's own, not of the specification, and
every row of the specification is met on the extracted core.
