* ---------------------------------------------------------------------------
* stage1.spice    PMOS-input first stage with cascoded mirror load
* ---------------------------------------------------------------------------
.subckt stage1 VIN VSS VREF FB N1 PBIAS NCAS

* tail, 8 PBIAS units at 1 uA each
xt1 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 tail PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, wells at the common source
* 240 um2 each keeps the pair's share of output sigma near 2 mV; W/L of 15
* holds VSG near 0.7 V at ss, -20 C, so the tail keeps 0.3 V at 1.62 V
xin1 d1 FB   tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
xin2 N1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6

* mirror load, diode on the FB side
* 40 um2 and long L for matching; the cascodes hold both drains alike
xc1 d1 NCAS s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 N1 NCAS s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 s1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 s2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends stage1
