nevis-rail line regulation
* ---------------------------------------------------------------------------
* line.sp    DC supply sweep from 1.62 to 1.98 V
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param iload=1m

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
isink   VOUT  0  dc {iload}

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
save v(VOUT)
dc vvin 1.62 1.98 0.01

* sweep and regulation check
let sweep = "v-sweep"
let last = length(sweep) - 1
if abs(sweep[0] - 1.62) > 1u | abs(sweep[last] - 1.98) > 1u
  echo "Error: the supply sweep does not run from 1.62 to 1.98 V"
  quit 1
end
if vecmax(abs(v(VOUT) - 1.2)) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V in the supply sweep, so the loop is not regulating"
  quit 1
end

* A point that did not converge puts a second difference of 6.7 mV or more
* into the sweep (doc/notes/dc-sweep-transient-fallback.md); the converged
* supply sweeps of the five corners stay under 0.05 mV.
let vo = v(VOUT)
let n = length(vo)
let kink = vecmax(abs(vo[2,n-1] - 2*vo[1,n-2] + vo[0,n-3]))
if kink > 1m
  echo "Error: the second difference of VOUT along the supply sweep exceeds 1 mV, so a DC point did not converge"
  quit 1
end

* figures
let span = 1000*(vecmax(v(VOUT)) - vecmin(v(VOUT)))
let slope = span/(sweep[last] - sweep[0])
echo "line_regulation_mv = $&span"
echo "line_mv_per_v = $&slope"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata line_curve.dat v(VOUT)
.endc

.end
