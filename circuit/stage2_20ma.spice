* ---------------------------------------------------------------------------
* stage2_20ma.spice    second stage and load-following gate damping
* ---------------------------------------------------------------------------
.subckt stage2_20ma VIN VSS N1 GATE NBIAS END

* common source with degeneration
* I9 is fixed near I12/6, 2 uA, by the loop. M9 and Rs are nevis_rail's, and
* n1 stays at 0.73 to 0.76 V over the load range at ss_cold, 1.62 V.
xm9   d9    N1    s9   VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=4    ad=2.9   as=2.9   pd=20.58  ps=20.58
xrs   s9    sw    VSS       sky130_fd_pr__res_high_po    w=0.69 l=168                                        $ 80 kOhm
xsw   sw    END   VSS  VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58

* PMOS diode, mirrored 1:6 onto the gate
* L of 0.35 um trades R2 against the phase dip at 0.1 mA. At 0.25 um the load
* regulation at ff_rchigh was 2.3 mV, and at 0.5 um the lowest phase below
* crossover at ss_rclow, 85 C, 1.98 V fell to 2.7 degrees. W of 2 um keeps
* the gate area on d9, and its pole, near that of 4/0.25 um.
xm10  d9    d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11a GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11b GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11c GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11d GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11e GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xm11f GATE  d9    VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58

* sink, 12 NBIAS units
* 12 uA sets Gm2 near 56 uS through the 1:6 mirror and the gate's slew into
* Cd at wake-up, within the stage's 17 uA.
xm12a GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12b GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12c GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12d GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12e GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12f GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12g GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12h GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12i GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12j GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12k GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm12l GATE  NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------------------
* Gate damping that follows the load
* ---------------------------------------------------------------------------

* Cd runs from the gate to dd and the damping resistance from dd to VIN, so dd
* sits at VIN at DC. Mx then sees the pass device's own VSG at VSD = 0, and
* its triode conductance follows gmp at 1/45 to 1/65 of it. Rf sets the light
* load end, and Rx caps the shunt so the damping falls from about 10.5 kOhm at
* 0.1 mA to 1.6 kOhm at 20 mA, near the square root of gmp in mid-range.
xrf   dd    VIN   VSS       sky130_fd_pr__res_high_po    w=0.69 l=33                                         $ 16 kOhm
xmx   dx    GATE  VIN  VIN  sky130_fd_pr__pfet_01v8      w=27  l=0.18 nf=4 ad=3.915 as=5.8725 pd=28.16 ps=42.24 $ L of the pass device, so it tracks
xrx   dd    dx    VSS       sky130_fd_pr__res_high_po    w=1.41 l=4.5                                        $ 1.3 kOhm

* Cd, 16 MIM units of 29.9 um, 28.9 pF at tt
* The first terminal is the top plate, so the bottom plate, with the larger
* parasitic to substrate, sits on dd, which the damping holds to VIN, and
* not on the gate.
xcd0  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd1  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd2  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd3  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd4  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd5  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd6  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd7  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd8  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd9  GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd10 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd11 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd12 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd13 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd14 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9
xcd15 GATE  dd  sky130_fd_pr__cap_mim_m3_1  w=29.9  l=29.9

* power-down pull-up
* Twice nevis_rail's width for the larger gate and Cd.
xpu   GATE  END   VIN  VIN  sky130_fd_pr__pfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends stage2_20ma
