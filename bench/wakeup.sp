nevis-rail wake-up from enable
* ---------------------------------------------------------------------------
* wakeup.sp    EN-driven wake-up into a resistive load
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param iload=1m
.param enable_delay=3u
.csparam supply={vdd}
.csparam enable_time={enable_delay}

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, EN rises after 3 us of power-down
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start=0 level={vdd} delay={enable_delay} width=1

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
rload   VOUT  0  {1.2/iload}

.control
save v(VOUT) v(EN) v(VREF)
tran 5n 33u 0 10n

* EN edge
let half = 0.5*supply
let en_edge = -1
meas tran en_edge when v(EN)=$&half rise=1
if en_edge < enable_time
  echo "Error: the rising EN edge was not found"
  quit 1
end

* final value and regulation check
let last = length(v(VOUT)) - 1
let final = v(VOUT)[last]
if abs(final - 1.2) > 0.1
  echo "Error: VOUT ends more than 100 mV from 1.2 V, so the regulator did not wake"
  quit 1
end

* settling, last sample outside 1 % of final
let outside = abs(v(VOUT) - final) gt 0.01*final
let last_out = vecmax(time*outside)
let awake = time ge en_edge
let peak = vecmax(v(VOUT)*awake)

* VREF kick through the source's 50 kOhm, against its level before EN
let asleep = time lt en_edge
let vref_rest = vecmax(v(VREF)*asleep)
let vref_up = 1000*(vecmax(v(VREF)*awake + vref_rest*(1 - awake)) - vref_rest)
let vref_down = 1000*(vref_rest - vecmin(v(VREF)*awake + vref_rest*(1 - awake)))

* figures
let settle = 1e6*(last_out - en_edge)
echo "settle_us = $&settle"
echo "vout_peak_v = $&peak"
echo "vref_kick_up_mv = $&vref_up"
echo "vref_kick_down_mv = $&vref_down"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_curve.dat v(VOUT) v(EN)
.endc

.end
