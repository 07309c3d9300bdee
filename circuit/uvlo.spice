* ---------------------------------------------------------------------------
* uvlo.spice    undervoltage detector with hysteresis
* ---------------------------------------------------------------------------
* VIN_OK is low while VIN is too low to regulate, and the EN buffer holds the
* power-down clamps until it rises. The chain of PMOS resistors and the
* resistor string draw current only with EN high; with EN low the string
* floats up to VIN and VIN_OK rests high without static current.
.subckt uvlo VIN VSS EN VIN_OK

* sense chain
* The chain's current, and so the trip, follows the PMOS threshold: the
* rising trip runs from about 1.53 V at ss, -20 C to 1.41 V at ff, 85 C
* (bench uvlo), above the loop's dropout and below the lowest input.
xuv1  uv1    VSS    VIN  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long chain, 0.1 uA at the trip
xuv2  uv2    VSS    uv1  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long chain
xuv3  uv3    VSS    uv2  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long chain
xuv4  sense  VSS    uv3  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=10    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long chain

* sense resistor, 12 units of 0.45 MOhm
xrb1  sense  rb1    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb2  rb1    rb2    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb3  rb2    rb3    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb4  rb3    rb4    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb5  rb4    rb5    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb6  rb5    rb6    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb7  rb6    rb7    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb8  rb7    rb8    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb9  rb8    rb9    VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb10 rb9    rb10   VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb11 rb10   rb11   VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R
xrb12 rb11   foot   VSS  sky130_fd_pr__res_high_po w=0.35 l=450                                                $ narrow and long for high R

* EN gate of the string
xsw   foot   EN     VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=1     ad=0.29    as=0.29    pd=2.58  ps=2.58  $ under 0.1 MOhm on, against 5.4 MOhm

* hysteresis
xuvh  rb10   low    foot VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ shorts 2 units below the trip

* trip inverters
xuvp  low    sense  VIN  VIN  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak, trips near VTn
xuvn  low    sense  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=1     ad=0.29    as=0.29    pd=2.58  ps=2.58  $ strong
xokp  VIN_OK low    VIN  VIN  sky130_fd_pr__pfet_01v8  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ low leakage L
xokn  VIN_OK low    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58  $ one gate load

.ends uvlo
