* ---------------------------------------------------------------------------
* pass_device.spice    PMOS pass device with estimated wire loads
* ---------------------------------------------------------------------------
.subckt pass_device VIN GATE VOUT

* 28 fingers of 5 um hold the gate near 0.39 V at 2 mA, 1.62 V, ss, -20 C,
* so M12 stays saturated. L is 0.18 um because the shutdown bench at ff_hot
* reads 4.4 uA with the device at 0.15 um, against 0.012 uA at 0.18 um.
xmp  dr gw sr VIN sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7

* estimated wire loads
rwg  GATE gw 20
cwg  gw 0 20f
rws  VIN sr 0.5
rwd  dr VOUT 0.5
cwd  VOUT 0 30f

.ends pass_device
