* ---------------------------------------------------------------------------
* pass_device_20ma.spice    20 mA PMOS pass device with wire loads
* ---------------------------------------------------------------------------
.subckt pass_device_20ma VIN GATE VOUT

* 280 fingers of 5 um, ten times nevis_rail's device at ten times its load.
* L stays at 0.18 um for the shutdown leakage at ff_hot.
xmp  dr gw sr VIN sky130_fd_pr__pfet_01v8 w=1400 l=0.18 nf=280 ad=203 as=204.45 pd=1481.2 ps=1491.78

* estimated wire loads
* The array is about ten times the area of the 2 mA device, so the gate and
* output wires carry ten times the capacitance. The straps are widened so the
* 20 mA drop across each stays near 2 mV.
rwg  GATE gw 5
cwg  gw   0  200f
rws  VIN  sr 0.1
rwd  dr   VOUT 0.1
cwd  VOUT 0  300f

.ends pass_device_20ma
