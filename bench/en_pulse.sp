nevis-rail EN low pulse during regulation
* ---------------------------------------------------------------------------
* en_pulse.sp    short power-down and re-enable at 0.1 mA
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param tpulse=100n
.param iload=100u
.param tstart=20u
.csparam supply={vdd}
.csparam pulse_start={tstart}
.csparam pulse_width={tpulse}

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, EN low for tpulse after 20 us of regulation
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level=0 delay={tstart} width={tpulse}

* regulator and load
* The sink fades out below 0.1 V so that it never drives VOUT negative while
* the pass device is off.
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
bsink   VOUT  0  i={iload}*(1-exp(-max(v(VOUT),0)/0.03))

* The loop also holds a state with the pass device off, so start it near
* regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) v(EN)
let stop = pulse_start + pulse_width + 30u
tran 1n $&stop 0 10n

* regulation before the pulse and at the end
let half = 0.5*supply
let en_fall = -1
let en_rise = -1
let before = -1
meas tran en_fall when v(EN)=$&half fall=1 > /dev/null
meas tran en_rise when v(EN)=$&half rise=1 > /dev/null
meas tran before  find v(VOUT) at=$&pulse_start > /dev/null
if en_fall < pulse_start
  echo "Error: the falling EN edge was not found"
  quit 1
end
if en_rise < en_fall
  echo "Error: the rising EN edge was not found"
  quit 1
end
if abs(before - 1.2) > 0.05
  echo "Error: VOUT is more than 50 mV from 1.2 V before the pulse, so the loop was not regulating"
  quit 1
end
let last = length(v(VOUT)) - 1
if abs(v(VOUT)[last] - 1.2) > 0.05
  echo "Error: VOUT ends more than 50 mV from 1.2 V, so the regulator did not wake again"
  quit 1
end

* extremes from the falling edge on
let pulsed = time ge en_fall
let woken = time ge en_rise
let peak = vecmax(v(VOUT)*woken)
let low = vecmin(v(VOUT)*pulsed + 10*(1 - pulsed))

* recovery, last sample outside 1 % of 1.2 V
let final = v(VOUT)[last]
let outside = abs(v(VOUT) - final) gt 0.01*final
let last_out = vecmax(time*outside*woken)
let settle = 1e6*(last_out - en_rise)
if settle < 0
  let settle = 0
end

* figures
echo "vout_peak_v = $&peak"
echo "vout_min_v = $&low"
echo "settle_us = $&settle"
.endc

.end
