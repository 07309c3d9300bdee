nevis-rail load step response
* ---------------------------------------------------------------------------
* loadstep.sp    load steps between 0.1 and 2 mA
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param tedge=1u
.csparam step_edge={tedge}

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}

* regulator and load, up at 20 us and down at 60 us
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
isink   VOUT  0  pwl(0 0.1m  20u 0.1m  {20u+tedge} 2m  60u 2m  {60u+tedge} 0.1m  100u 0.1m)

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT)
let step = 20n
if step_edge/10 < step
  let step = step_edge/10
end
tran $&step 100u 0 $&step

* levels before each step and at the end
let unset = -1e30
let vout_low = unset
let vout_high = unset
let vout_end = unset
meas tran vout_low  find v(VOUT) at=19.9u
meas tran vout_high find v(VOUT) at=59.9u
meas tran vout_end  find v(VOUT) at=99.9u
if vout_low < -1e29 | vout_high < -1e29 | vout_end < -1e29
  echo "Error: the load levels were not measured"
  quit 1
end

* regulation check
if abs(vout_low - 1.2) > 0.1 | abs(vout_high - 1.2) > 0.1 | abs(vout_end - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V before a step or at the end, so the loop is not regulating"
  quit 1
end

* extremes over both steps
let stepping = time ge 20u
let lowest = vecmin(v(VOUT)*stepping + 10*(1 - stepping))
let highest = vecmax(v(VOUT)*stepping)

* settling after each step, last sample outside 1 % of the level that follows
let rising = stepping*(time lt 60u)
let outside = rising*(abs(v(VOUT) - vout_high) gt 0.01*vout_high)
let settle = 1e6*(vecmax(time*outside) - 20u)
if settle < 0
  let settle = 0
end
let falling = time ge 60u
let outside = falling*(abs(v(VOUT) - vout_end) gt 0.01*vout_end)
let settle_fall = 1e6*(vecmax(time*outside) - 60u)
if settle_fall < 0
  let settle_fall = 0
end

* ripple, VOUT peak to peak over the 10 us before each step edge and at the end
* A sustained oscillation or relaxation cycle keeps one of these windows wide.
let ripple_before_rise = unset
let ripple_before_fall = unset
let ripple_end = unset
meas tran ripple_before_rise pp v(VOUT) from=10u to=20u
meas tran ripple_before_fall pp v(VOUT) from=50u to=60u
meas tran ripple_end         pp v(VOUT) from=90u to=100u
if ripple_before_rise < 0 | ripple_before_fall < 0 | ripple_end < 0
  echo "Error: the ripple windows were not measured"
  quit 1
end
let ripple = ripple_before_rise
if ripple_before_fall > ripple
  let ripple = ripple_before_fall
end
if ripple_end > ripple
  let ripple = ripple_end
end
let ripple_mv = 1e3*ripple

* figures
echo "vout_min_v = $&lowest"
echo "vout_peak_v = $&highest"
echo "step_settle_us = $&settle"
echo "step_settle_fall_us = $&settle_fall"
echo "ripple_mv = $&ripple_mv"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loadstep_curve.dat v(VOUT)
.endc

.end
