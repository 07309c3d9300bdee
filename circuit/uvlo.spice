* ---------------------------------------------------------------------------
* uvlo.spice    undervoltage detector referenced to VREF
* ---------------------------------------------------------------------------
* VIN_OK is low while VIN is too low to regulate, and the EN buffer holds the
* power-down clamps until it rises. The trip is VREF scaled by a resistor
* ratio, so it moves only with comparator offset: VIN_OK rises at
* 0.6 V x 20/8 = 1.50 V and falls at 0.6 V x 19/8 = 1.425 V. Every path to
* VSS runs through an EN switch, so with EN low the cell draws leakage only
* and VIN_OK rests low.
.subckt uvlo VIN VSS VREF EN VIN_OK

* divider, 20 units of 0.22 MOhm, 8 below the tap, 0.34 uA at the trip
xr1   VIN    r1     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225                                             $ shorted while VIN_OK is high
xr2   r1     r2     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr3   r2     r3     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr4   r3     r4     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr5   r4     r5     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr6   r5     r6     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr7   r6     r7     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr8   r7     r8     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr9   r8     r9     VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr10  r9     r10    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr11  r10    r11    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr12  r11    div    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr13  div    r13    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr14  r13    r14    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr15  r14    r15    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr16  r15    r16    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr17  r16    r17    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr18  r17    r18    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr19  r18    r19    VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xr20  r19    dfoot  VSS  sky130_fd_pr__res_high_po  w=0.35 l=225
xdsw  dfoot  EN     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ 5 kOhm on, 1 mV at the tap

* hysteresis
xhys  r1     low    VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=0.35 ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ low leakage L

* comparator tail
* The long PMOS stack, gated at VSS, gives about 0.1 to 0.5 uA across
* corners and supply without a bias, which the comparator needs before IBIAS
* is let in.
xt1   t1     VSS    VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ stack of four, 40 um long
xt2   t2     VSS    t1   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xt3   t3     VSS    t2   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xt4   tail   VSS    t3   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* input pair, wells at the common source
xpa   da     div    tail tail sky130_fd_pr__pfet_01v8_lvt w=4     l=4    ad=1.16    as=1.16    pd=8.58  ps=8.58  $ 2.7 mV sigma, 7 mV on the trip
xpb   cmp    VREF   tail tail sky130_fd_pr__pfet_01v8_lvt w=4     l=4    ad=1.16    as=1.16    pd=8.58  ps=8.58  $ 2.7 mV sigma, 7 mV on the trip

* mirror load, diode on the divider side
xna   da     da     cfoot VSS sky130_fd_pr__nfet_01v8     w=2     l=4    ad=0.58    as=0.58    pd=4.58  ps=4.58  $ 1.2 mV sigma
xnb   cmp    da     cfoot VSS sky130_fd_pr__nfet_01v8     w=2     l=4    ad=0.58    as=0.58    pd=4.58  ps=4.58  $ 1.2 mV sigma

* second stage
* cmp only reaches the tail, about 1.1 V, so a CMOS inverter here would draw
* shoot-through current; the PMOS stack as load limits it to the stack's.
xl1   l1     VSS    VIN  VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ stack of four, as the tail
xl2   l2     VSS    l1   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl3   l3     VSS    l2   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl4   low    VSS    l3   VIN  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xcs   low    cmp    cfoot VSS sky130_fd_pr__nfet_01v8     w=1     l=1    ad=0.29    as=0.29    pd=2.58  ps=2.58  $ strong against the stack
xcsw  cfoot  EN     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ comparator's EN switch

* output inverter
xokp  VIN_OK low    VIN  VIN  sky130_fd_pr__pfet_01v8     w=1     l=0.35 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ low leakage L
xokn  VIN_OK low    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58  ps=1.58  $ two gate loads

.ends uvlo
