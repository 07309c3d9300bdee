* ---------------------------------------------------------------------------
* model_kit.spice    stand-ins for the kit devices of the model decks
* ---------------------------------------------------------------------------

.param vdd=1.8
.temp 27

* The device inside keeps the kit's instance name and is a BSIM4 device as
* the kit's, so its noise vector has the name that the model reads.
.subckt sky130_fd_pr__pfet_01v8 D G S B w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 D G S B standin_pmos w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8
.model standin_pmos pmos level=54 version=4.5

* 2 fF/um2, as cap_mim_m3_1
.subckt sky130_fd_pr__cap_mim_m3_1 C0 C1 w=1 l=1
c0 C0 C1 {2f*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
