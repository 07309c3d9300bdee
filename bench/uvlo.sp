nevis-rail undervoltage detector trip points
* ---------------------------------------------------------------------------
* uvlo.sp    VIN ramps up to vdd and back down, the trips are read on VIN_OK
* ---------------------------------------------------------------------------

.include fixture.spice

.param tramp=200u
.csparam supply={vdd}
.csparam ramp_time={tramp}

* supply, 0 to vdd and back at the same rate, EN follows VIN
vvin    vin  0     pwl(0 0 {tramp} {vdd} {2*tramp} 0)
vmeas   vin  vcell 0

* cell under test, one gate load on its output
ren     vin  en    1k
xref    vref 0 vref_source
xuv     vcell 0 vref en vin_ok uvlo
cok     vin_ok 0 5f

.control
save v(vin) v(vin_ok) i(vmeas)
let stop = 2*ramp_time
tran 10n $&stop 0 50n

* VIN_OK counts as high above half of VIN
let ok = v(vin_ok) gt 0.5*v(vin)
let up = time le ramp_time
let down = 1 - up
if vecmax(ok*up) < 0.5
  echo "Error: VIN_OK never rose on the rising ramp"
  quit 1
end
if ok[length(ok) - 1] > 0.5
  echo "Error: VIN_OK is still high at the end of the falling ramp"
  quit 1
end

* the last low sample going up, the first low sample going down
let trip_rise = vecmax(v(vin)*(1 - ok)*up)
let trip_fall = vecmax(v(vin)*(1 - ok)*down)
let hyst = 1000*(trip_rise - trip_fall)
meas tran iuv find i(vmeas) at=$&ramp_time > /dev/null
let iuv_ua = 1e6*iuv

* figures
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
echo "hysteresis_mv = $&hyst"
echo "iuvlo_ua = $&iuv_ua"
.endc

.end
