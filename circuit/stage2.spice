* ---------------------------------------------------------------------------
* stage2.spice    non-inverting second stage and pass-gate damping
* ---------------------------------------------------------------------------
.subckt stage2 VIN VSS N1 GATE NBIAS END

* common source with degeneration
* I9 is fixed at I12/4 by the loop, so n1 sits at VGS9 + I9 Rs.
* M9's gate is most of n1's capacitance, which forms a pole with Rc inside
* the local loop near the 2 mA crossover; L of 2 um keeps it clear, where
* 4 um left 49.6 degrees at ff, high R and C, 1.98 V, -20 C.
xm9  d9 N1 s9 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low VT takes up the drop across Rs
xrs  s9 sw VSS sky130_fd_pr__res_high_po w=0.69 l=168                                $ 80 kOhm
xsw  sw END VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, mirrored 1:4 onto the gate
* L of 0.25 um lowers ro11 so the pole of R2 with Cd moves up and the phase
* dip below crossover at 0.1 mA stays above -180 degrees at ss with low
* passives, 85 C and 1.98 V; at 0.18 um the 2 mA margin falls under 50 degrees
xm10  d9   d9 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11a GATE d9 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11b GATE d9 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11c GATE d9 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11d GATE d9 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink, 8 NBIAS units
* 8 uA sets the gate's slew into Cd at wake-up and on a rising load
xm12a GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12b GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12c GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12d GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12e GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12f GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12g GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12h GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate damping to VIN
* Rd of 12 kOhm keeps the Miller loop's two poles apart at 2 mA.
* 29 pF puts the Rd Cd zero near 460 kHz, under the 0.1 mA crossover.
xrd  GATE dd VSS sky130_fd_pr__res_high_po w=0.69 l=25
* A drawn MIM unit is at most 30 um, so Cd is 16 units of 29.9 um, top
* plates on dd and bottom plates on VIN.
xcd0  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd1  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd2  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd3  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd4  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd5  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd6  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd7  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd8  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd9  dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd10 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd11 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd12 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd13 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd14 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9
xcd15 dd VIN sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9

* power-down pull-up
xpu  GATE END VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stage2
