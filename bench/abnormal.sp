nevis-rail abnormal surroundings
* ---------------------------------------------------------------------------
* abnormal.sp    misbehaving inputs, output short and low VIN
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

* case  condition, from tfault on unless noted
*   1   IBIAS open, the bias source switched away from the pin from the
*       operating point on
*   2   VREF held at 0 V
*   3   EN held at half of VIN
*   4   VOUT shorted to VSS for 20 us, then released
*   5   VIN rising from 0 V to vin_low, below the rising trip
*   6   VIN falling from vdd to vin_low, above the falling trip
.param case=1
.param iload=1m
.param vin_low=1.45
.param tfault=10u
.param tshort=20u
.param tstop=110u
.csparam case_number={case}
.csparam fault_time={tfault}
.csparam short_time={tshort}
.csparam stop_time={tstop}

* stimulus levels of the selected case
.param vin_start = {case == 5 ? 0 : vdd}
.param vin_held  = {case == 5 || case == 6 ? vin_low : vdd}
.param vin_edge  = {case == 5 || case == 6 ? 10u : 10n}
.param en_held   = {case == 3 ? vdd/2 : vin_held}
.param vref_held = {case == 2 ? 0 : 0.6}
.param bias_held = {case == 1 ? 0 : 1}
.param short_on  = {case == 4 ? 1 : 0}

.option method=gear

* supply and sense
* vsense carries the VIN pin's current alone; the bias source runs from
* vin_src.
vvin    vin_src 0    pwl(0 {vin_start} {tfault} {vin_start} {tfault+vin_edge} {vin_held})
vsense  vin_src VIN  0

* reference, 0.6 V behind 50 kOhm
vvref   vref_src 0   pwl(0 0.6 {tfault} 0.6 {tfault+10n} {vref_held})
rvref   vref_src VREF 50k
cvref   VREF  0  2p

* enable behind 1 kOhm, at VIN except in case 3
ven     en_src  0    pwl(0 {vin_start} {tfault} {vin_start} {tfault+vin_edge} {en_held})
ren     en_src  EN   1k

* bias source, switched to the pin
* Opened during regulation, the bias nodes discharge through leakage alone
* and VOUT is still falling 10 ms later, so case 1 opens the switch at the
* operating point, which stands in for the settled state.
xbias   vin_src vin_src ibias_out 0 ibias_source
sbias   ibias_out IBIAS bias_ctl 0 stimulus_switch
vbias   bias_ctl 0   {bias_held}
cbias   IBIAS 0  0.5p

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
rload   VOUT  0  {1.2/iload}

* output short
* The short is the bench's stimulus, not part of the macro: an ideal switch
* of 0.1 Ohm from VOUT to VSS, closed for tshort from tfault in case 4.
sshort  VOUT  0  short_ctl 0 stimulus_switch
vshort  short_ctl 0  pwl(0 0 {tfault} 0 {tfault+10n} {short_on} {tfault+tshort} {short_on} {tfault+tshort+10n} 0)
.model stimulus_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) v(xdut.gate) v(xdut.xctl.vin_ok) i(vsense)
tran 10n $&stop_time 0 50n

* windows
let unset = -1e30
let settle_from = stop_time - 5u
let drift_from = stop_time - 20u
let release = fault_time + short_time
let short_from = release - 5u
let peak_from = fault_time
if case_number = 4
  let peak_from = release + 20n
end

* settled values
let vout_end = unset
let ivin = unset
let gate_end = unset
let ok = unset
let drift_max = unset
let drift_min = unset
let peak = unset
meas tran vout_end  avg v(VOUT)            from=$&settle_from to=$&stop_time > /dev/null
meas tran ivin      avg i(vsense)          from=$&settle_from to=$&stop_time > /dev/null
meas tran gate_end  avg v(xdut.gate)       from=$&settle_from to=$&stop_time > /dev/null
meas tran ok        avg v(xdut.xctl.vin_ok) from=$&settle_from to=$&stop_time > /dev/null
meas tran drift_max max v(VOUT)            from=$&drift_from  to=$&stop_time > /dev/null
meas tran drift_min min v(VOUT)            from=$&drift_from  to=$&stop_time > /dev/null
meas tran peak      max v(VOUT)            from=$&peak_from   to=$&stop_time > /dev/null
if vout_end < -1e29 | ivin < -1e29 | gate_end < -1e29 | ok < -1e29 | drift_max < -1e29 | drift_min < -1e29 | peak < -1e29
  echo "Error: a settled value was not measured"
  quit 1
end

* figures
let ivin_ua = 1e6*ivin
let drift_mv = 1000*(drift_max - drift_min)
echo "vout_v = $&vout_end"
echo "ivin_ua = $&ivin_ua"
echo "gate_v = $&gate_end"
echo "vin_ok_v = $&ok"
echo "vout_drift_mv = $&drift_mv"
echo "vout_peak_v = $&peak"

* during the short, its last 5 us
if case_number = 4
  let ivin_short = unset
  let vout_short = unset
  meas tran ivin_short avg i(vsense) from=$&short_from to=$&release > /dev/null
  meas tran vout_short avg v(VOUT)   from=$&short_from to=$&release > /dev/null
  if ivin_short < -1e29 | vout_short < -1e29
    echo "Error: the short was not measured"
    quit 1
  end

  * recovery, last sample more than 1 % from the settled VOUT
  let released = time ge release
  let outside = abs(v(VOUT) - vout_end) gt 0.01*vout_end
  let recover_us = 1e6*(vecmax(time*outside*released) - release)

  let ivin_short_ma = 1000*ivin_short
  let vout_short_mv = 1000*vout_short
  echo "ivin_short_ma = $&ivin_short_ma"
  echo "vout_short_mv = $&vout_short_mv"
  echo "recover_us = $&recover_us"
end
.endc

.end
