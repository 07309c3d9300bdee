* ---------------------------------------------------------------------------
* bias.spice    power-down-gated bias mirror and clamps
* ---------------------------------------------------------------------------
.subckt bias VIN VSS IBIAS ENF ENBD END PBIAS NBIAS NCAS

* IBIAS input
xsw  IBIAS  ENF    NBIAS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ limits the pin's dump current
xnd  NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4  l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  $ NBIAS unit

* PBIAS leg
xpn  PBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4  l=2     ad=1.16  as=1.16  pd=8.58  ps=8.58  $ NBIAS unit, 1 uA
xpd  PBIAS  PBIAS  VIN    VIN  sky130_fd_pr__pfet_01v8  w=2  l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58  $ PBIAS unit

* NCAS leg
* The replica pair runs at a quarter of the mirror load's current and width.
* Its lower device, gated from NCAS, sits in triode and sets the load's
* bottom VDS near 0.19 V.
xcp  NCAS   PBIAS  VIN    VIN  sky130_fd_pr__pfet_01v8  w=2  l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58  $ PBIAS unit, 1 uA
xct  NCAS   NCAS   ncasb  VSS  sky130_fd_pr__nfet_01v8  w=1  l=1     ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cascode replica, w=4 l=1 at 4 uA
xcb  ncasb  NCAS   VSS    VSS  sky130_fd_pr__nfet_01v8  w=1  l=10    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ triode, sets the bottom VDS

* power-down clamps
xnc  NBIAS  ENBD   VSS    VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ sinks the pin's charge at wake
xcc  NCAS   ENBD   VSS    VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum switch
xpc  PBIAS  END    VIN    VIN  sky130_fd_pr__pfet_01v8  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ low leakage L

.ends bias
