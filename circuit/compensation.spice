* ---------------------------------------------------------------------------
* compensation.spice    Miller capacitor, nulling resistor, power-down tie
* ---------------------------------------------------------------------------
.subckt compensation VIN VSS VOUT N1 END ENBD

* Miller path from VOUT to n1
* The MIM's first terminal is its top plate, so the bottom plate, with the
* larger parasitic to substrate, sits on VOUT.
* 24 pF sets GBW near 0.17 MHz at tt, well under the 0.1 mA crossover.
* Rc of about 12 kOhm came from the Tian plot. It lifts the phase dip at
* 0.1 mA, and a larger Rc costs margin at 2 mA.
* A drawn MIM unit is at most 30 um, so Cc is 16 units of 27.4 um, 24.31 pF
* against 24.27 pF for the single 110 um plate it replaces (ngspice AC run
* of the kit's cap_mim_m3_1 model at tt, 0.17 % high; -0.43 % and +0.59 %
* at the low and high capacitor corners).
xcc0  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc1  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc2  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc3  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc4  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc5  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc6  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc7  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc8  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc9  cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc10 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc11 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc12 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc13 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc14 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcc15 cm VOUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrc  cm N1 VSS sky130_fd_pr__res_high_po w=0.69 l=25

* power-down tie of n1 to VOUT, so Cc holds no charge at wake-up
xtn  N1 ENBD VOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp  N1 END  VOUT VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends compensation
