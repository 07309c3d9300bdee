* ---------------------------------------------------------------------------
* en_buffer.spice    EN buffers and delayed clamp release
* ---------------------------------------------------------------------------
.subckt en_buffer VIN VSS EN VIN_OK ENF ENBF END ENBD

* Every PMOS in this cell has L of 0.35 um or more, because pfet_01v8 at
* 0.15 um leaks too much at ff, 85 C for the shutdown budget (the pass
* device alone at 0.15 um puts the shutdown bench at 4.4 uA).

* input gate, ENBF = NOT(EN and VIN_OK), so a low supply acts as EN low
xinp  ENBF   EN     VIN  VIN  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ low leakage L
xiop  ENBF   VIN_OK VIN  VIN  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ low leakage L
xinn  ENBF   EN     nand VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ twice the inverter's width, two in series
xion  nand   VIN_OK VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ twice the inverter's width, two in series
xfp   ENF    ENBF   VIN  VIN  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ low leakage L
xfn   ENF    ENBF   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58  $ one switch gate

* release delay
* ramp charges slowly through the long PMOS only when EN rises, and the wide
* NMOS empties it within 2 ns when EN falls, so a falling EN is not delayed.
xdp   ramp   ENBF   VIN  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=3.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ sets about 50 ns at tt
xdn   ramp   ENBF   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ fast reset of ramp
xcd   ramp   VSS              sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                             $ about 0.2 pF

* restoring inverters
xsp   rampb  ramp   VIN  VIN  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small, slow input
xsn   rampb  ramp   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58  $ small, slow input
xop   END    rampb  VIN  VIN  sky130_fd_pr__pfet_01v8  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ drives the clamp gates
xon   END    rampb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ drives the clamp gates
xbp   ENBD   END    VIN  VIN  sky130_fd_pr__pfet_01v8  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ drives the clamp gates
xbn   ENBD   END    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ drives the clamp gates

.ends en_buffer
