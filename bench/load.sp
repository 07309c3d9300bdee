nevis-rail load regulation
* ---------------------------------------------------------------------------
* load.sp    DC load sweep from 0.1 to 2 mA
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
isink   VOUT  0  dc 0.1m

* DC sweeps at the default reltol of 1e-3 jump by up to 0.8 mV at single
* points under mismatch; at 1e-5 the sweeps are smooth and no slower.
* At ss corners under mismatch each point needs gmin stepping, whose steps
* at reltol 1e-5 take more than the default 50 iterations; where they fail,
* ngspice falls back to a transient operating point that ends before the
* loop settles (doc/notes/dc-sweep-transient-fallback.md). itl2=200 lets
* the stepping finish.
.options reltol=1e-5 itl2=200

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) v(VIN) v(xdut.gate) v(xdut.xcore.n1) v(xdut.xcore.xs1_tail)
dc isink 0.1m 2m 0.05m

* regulation check
let error_v = abs(v(VOUT) - 1.2)
if vecmax(error_v) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V in the load sweep, so the loop is not regulating"
  quit 1
end

* A point that did not converge puts a second difference of 6.7 mV or more
* into the sweep (doc/notes/dc-sweep-transient-fallback.md); converged
* sweeps reach at most 0.15 mV, at the first points at ff_rchigh under
* mismatch, where VOUT bends most with load.
let vo = v(VOUT)
let n = length(vo)
let kink = vecmax(abs(vo[2,n-1] - 2*vo[1,n-2] + vo[0,n-3]))
if kink > 1m
  echo "Error: the second difference of VOUT along the load sweep exceeds 1 mV, so a DC point did not converge"
  quit 1
end

* points of the sweep
* The points are read by index because meas finds no point at the last one.
let sweep = "i-sweep"
let last = length(sweep) - 1
let middle = 18
if abs(sweep[0] - 0.1m) > 1n | abs(sweep[middle] - 1m) > 1n | abs(sweep[last] - 2m) > 1n
  echo "Error: the load sweep does not hold the points 0.1, 1 and 2 mA"
  quit 1
end
let vout_1m = v(VOUT)[middle]
let tail_vsd = v(VIN) - v(xdut.xcore.xs1_tail)
let tail_100u = tail_vsd[0]
let tail_2m = tail_vsd[last]
let n1_100u = v(xdut.xcore.n1)[0]
let n1_2m = v(xdut.xcore.n1)[last]
let gate_100u = v(xdut.gate)[0]
let gate_2m = v(xdut.gate)[last]

* figures
let vout_error = 1000*vecmax(error_v)
let regulation = 1000*(vecmax(v(VOUT)) - vecmin(v(VOUT)))
let vout_1m_error = 1000*(vout_1m - 1.2)
echo "vout_error_mv = $&vout_error"
echo "regulation_mv = $&regulation"
echo "vout_1ma_mv = $&vout_1m_error"
echo "tail_vsd_100u_v = $&tail_100u"
echo "tail_vsd_2m_v = $&tail_2m"
echo "n1_100u_v = $&n1_100u"
echo "n1_2m_v = $&n1_2m"
echo "gate_100u_v = $&gate_100u"
echo "gate_2m_v = $&gate_2m"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata load_curve.dat v(VOUT)
.endc

.end
