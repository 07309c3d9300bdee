nevis-rail 20 mA trim span
* ---------------------------------------------------------------------------
* trim_span_20ma.sp    VOUT at codes 16, 0 and 31, loaded by TRIM_LOAD
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice
.include ../circuit/nevis_rail_20ma.spice

.param iload=1m
.param edge=5n
.param release=2u
.param load_first=10u
.param load_second=50u
.param stop=90u
.param bits_rise=30u
.param strobe=500n
.csparam supply={vdd}
.csparam first_load={load_first}
.csparam second_load={load_second}
.csparam end_time={stop}

* reltol is tightened to 1e-4 because at 1e-3 one time step can straddle the
* flip-flops' master-to-slave hand-over, and a register run at ff_hot then
* missed a load.
.option reltol=1e-4 method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}

* trim pins, VIN-level through 1 kOhm
* RST_N holds code 16 through the operating point and rises at 2 us. TRIM
* stays at 0 for the first strobe and moves to 31 before the second.
vreset  reset_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vstrobe load_src  0 pwl(0 0 {load_first} 0 {load_first+edge} {vdd}
+                       {load_first+strobe} {vdd} {load_first+strobe+edge} 0
+                       {load_second} 0 {load_second+edge} {vdd}
+                       {load_second+strobe} {vdd} {load_second+strobe+edge} 0)
vbits   bits_src  0 pwl(0 0 {bits_rise} 0 {bits_rise+edge} {vdd})
rreset  reset_src RST_N     1k
rstrobe load_src  TRIM_LOAD 1k
rt0     bits_src  TRIM0     1k
rt1     bits_src  TRIM1     1k
rt2     bits_src  TRIM2     1k
rt3     bits_src  TRIM3     1k
rt4     bits_src  TRIM4     1k

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N nevis_rail_20ma
xcload  VOUT  0  output_cap
isink   VOUT  0  dc {iload}

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) v(RST_N) v(TRIM_LOAD) v(xdut.sel0) v(xdut.sel16) v(xdut.sel31)
+ v(xdut.sel1) v(xdut.sel15) v(xdut.sel17) v(xdut.sel30)
tran 10n $&end_time 0 20n

* VOUT before each strobe and at the end, averaged over 2 us
let vout_16 = -1
let vout_0 = -1
let vout_31 = -1
let early_16 = -1
let early_0 = -1
let early_31 = -1
let read_16 = first_load - 0.1u
let read_0 = second_load - 0.1u
let read_31 = end_time - 0.1u
let t1 = read_16 - 2u
let t0 = t1 - 2u
meas tran vout_16 avg v(VOUT) from=$&t1 to=$&read_16 > /dev/null
meas tran early_16 avg v(VOUT) from=$&t0 to=$&t1 > /dev/null
let t1 = read_0 - 2u
let t0 = t1 - 2u
meas tran vout_0 avg v(VOUT) from=$&t1 to=$&read_0 > /dev/null
meas tran early_0 avg v(VOUT) from=$&t0 to=$&t1 > /dev/null
let t1 = read_31 - 2u
let t0 = t1 - 2u
meas tran vout_31 avg v(VOUT) from=$&t1 to=$&read_31 > /dev/null
meas tran early_31 avg v(VOUT) from=$&t0 to=$&t1 > /dev/null
if vout_16 < 0 | vout_0 < 0 | vout_31 < 0 | early_16 < 0 | early_0 < 0 | early_31 < 0
  echo "Error: a VOUT average was not measured"
  quit 1
end
if abs(vout_16 - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at code 16, so the loop is not regulating"
  quit 1
end

* settled before each strobe
let drift = abs(vout_16 - early_16)
if abs(vout_0 - early_0) > drift
  let drift = abs(vout_0 - early_0)
end
if abs(vout_31 - early_31) > drift
  let drift = abs(vout_31 - early_31)
end
if drift > 50u
  echo "Error: VOUT still moves by more than 50 uV over 2 us before a strobe"
  quit 1
end

* tap selects, one high and its neighbours low at each reading
let selected_16 = -1
let selected_0 = -1
let selected_31 = -1
meas tran selected_16 find v(xdut.sel16) at=$&read_16 > /dev/null
meas tran selected_0 find v(xdut.sel0) at=$&read_0 > /dev/null
meas tran selected_31 find v(xdut.sel31) at=$&read_31 > /dev/null
if selected_16 < 0.9*supply | selected_0 < 0.9*supply | selected_31 < 0.9*supply
  echo "Error: the selected tap is not driven high, so a code did not load"
  quit 1
end
let stray_16 = -10
let stray_0 = -10
let stray_31 = -10
let others_16 = v(xdut.sel0) + v(xdut.sel31) + v(xdut.sel15) + v(xdut.sel17)
let others_0 = v(xdut.sel16) + v(xdut.sel1) + v(xdut.sel31)
let others_31 = v(xdut.sel16) + v(xdut.sel30) + v(xdut.sel0)
meas tran stray_16 find others_16 at=$&read_16 > /dev/null
meas tran stray_0 find others_0 at=$&read_0 > /dev/null
meas tran stray_31 find others_31 at=$&read_31 > /dev/null
if stray_16 < -1 | stray_0 < -1 | stray_31 < -1
  echo "Error: the tap selects were not measured"
  quit 1
end
if stray_16 > 0.1*supply | stray_0 > 0.1*supply | stray_31 > 0.1*supply
  echo "Error: a tap other than the loaded code is driven, so the decoder is wrong"
  quit 1
end

* figures
let low = vout_0
if vout_31 < low
  let low = vout_31
end
let high = vout_0
if vout_31 > high
  let high = vout_31
end
let down_mv = 1000*(vout_16 - low)
let up_mv = 1000*(high - vout_16)
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "vout_16_v = $&vout_16"
echo "vout_0_v = $&vout_0"
echo "vout_31_v = $&vout_31"
.endc

.end
