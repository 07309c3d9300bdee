nevis-rail reference ramp after the supply
* ---------------------------------------------------------------------------
* vref_ramp.sp    VREF ramp from 0 V with VIN up and EN high
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param tramp=10u
.param iload=100u
.csparam ramp_time={tramp}

* With VREF at 0 V the operating point at ff needs more than the default
* 100 Newton iterations, and would otherwise come from a transient op.
.option method=gear itl1=500

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* reference from 0 V, the source impedance of vref_source
vramp   vref_src 0     pwl(0 0 {tramp} 0.6)
rref    vref_src VREF  50k
cref    VREF     0     2p

* sources, EN tied to VIN
xbias   vin_src VIN IBIAS 0 ibias_source
ren     VIN   EN 1k

* regulator and load
* The sink fades out below 0.1 V so that it never drives VOUT negative
* while VREF is still near 0 V.
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
bsink   VOUT  0  i={iload}*(1-exp(-max(v(VOUT),0)/0.03))

.control
save v(VOUT) v(VREF)
let stop = ramp_time + 30u
let cap = ramp_time/2000
if cap > 50n
  let cap = 50n
end
tran 1n $&stop 0 $&cap

* final value and regulation check
let last = length(v(VOUT)) - 1
let final = v(VOUT)[last]
if abs(final - 1.2) > 0.1
  echo "Error: VOUT ends more than 100 mV from 1.2 V, so the regulator did not follow the reference"
  quit 1
end

* peak and settling after the ramp ends
let peak = vecmax(v(VOUT))
let outside = abs(v(VOUT) - final) gt 0.01*final
let last_out = vecmax(time*outside)
let settle = 1e6*(last_out - ramp_time)
if settle < 0
  let settle = 0
end

* figures
echo "vout_peak_v = $&peak"
echo "settle_us = $&settle"
.endc

.end
