nevis-rail quiescent current
* ---------------------------------------------------------------------------
* quiescent.sp    VIN current less load at three load plateaus
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}

* regulator and load, plateaus of 0.1, 1 and 2 mA with 1 us edges
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
isink   VOUT  0  pwl(0 0.1m  30u 0.1m  31u 1m  61u 1m  62u 2m  92u 2m)

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) i(vsense)
tran 20n 92u 0 50n

* plateau ends
let unset = -1e30
let drawn_100u = unset
let drawn_1m = unset
let drawn_2m = unset
let vout_100u = unset
let vout_1m = unset
let vout_2m = unset
meas tran drawn_100u avg i(vsense) from=29u to=30u
meas tran drawn_1m   avg i(vsense) from=60u to=61u
meas tran drawn_2m   avg i(vsense) from=91u to=92u
meas tran vout_100u  avg v(VOUT)   from=29u to=30u
meas tran vout_1m    avg v(VOUT)   from=60u to=61u
meas tran vout_2m    avg v(VOUT)   from=91u to=92u
if drawn_100u < -1e29 | drawn_1m < -1e29 | drawn_2m < -1e29 | vout_100u < -1e29 | vout_1m < -1e29 | vout_2m < -1e29
  echo "Error: a plateau of the load was not measured"
  quit 1
end

* regulation check
if abs(vout_100u - 1.2) > 0.1 | abs(vout_1m - 1.2) > 0.1 | abs(vout_2m - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V on a load plateau, so the loop is not regulating"
  quit 1
end

* figures
let iq_100u = 1e6*(drawn_100u - 0.1m)
let iq_1m = 1e6*(drawn_1m - 1m)
let iq_2m = 1e6*(drawn_2m - 2m)
let iq_worst = iq_100u
if iq_1m > iq_worst
  let iq_worst = iq_1m
end
if iq_2m > iq_worst
  let iq_worst = iq_2m
end
echo "iq_ua = $&iq_worst"
echo "iq_100u_ua = $&iq_100u"
echo "iq_1m_ua = $&iq_1m"
echo "iq_2m_ua = $&iq_2m"
.endc

.end
