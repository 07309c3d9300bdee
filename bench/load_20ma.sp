nevis-rail 20 mA load regulation
* ---------------------------------------------------------------------------
* load_20ma.sp    DC load regulation from 0.1 to 20 mA, code 16
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice
.include ../circuit/nevis_rail_20ma.spice

* A looser reltol moves VOUT by tenths of a millivolt between points.
.option reltol=1e-5

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, trim register held in reset
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}
xpins   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N 0 trim_hold

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N nevis_rail_20ma
xcload  VOUT  0  output_cap
isink   VOUT  0  dc 0.1m

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
* Operating points at eight loads, not a sweep. Every point of a DC sweep of
* the schematic took gmin stepping, and at 0.1 mA a sweep stepping without
* it settled 1 to 3 mV off regulation with FB 1.3 mV under VREF.
foreach load 100u 200u 500u 1m 2m 5m 10m 20m
  alter isink dc = $load
  op
end

* Each op leaves its own plot, op1 at 0.1 mA to op8 at 20 mA, read at full
* precision because a $& substitution keeps six digits.
setplot const
let vout = vector(8)
let vout[0] = op1.v(VOUT)
let vout[1] = op2.v(VOUT)
let vout[2] = op3.v(VOUT)
let vout[3] = op4.v(VOUT)
let vout[4] = op5.v(VOUT)
let vout[5] = op6.v(VOUT)
let vout[6] = op7.v(VOUT)
let vout[7] = op8.v(VOUT)

* regulation check
let error_v = abs(vout - 1.2)
if vecmax(error_v) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at a load point, so the loop is not regulating"
  quit 1
end

* An op that ngspice could not converge falls back to a transient, which
* ends before the loop settles and leaves FB 4 to 10 mV off. A converged
* loop moves FB - VREF by half the load regulation, 0.7 mV at ff_rchigh, so
* a spread over 2 mV marks such a point.
let offset = vector(8)
let offset[0] = op1.v(xdut.fb) - op1.v(VREF)
let offset[1] = op2.v(xdut.fb) - op2.v(VREF)
let offset[2] = op3.v(xdut.fb) - op3.v(VREF)
let offset[3] = op4.v(xdut.fb) - op4.v(VREF)
let offset[4] = op5.v(xdut.fb) - op5.v(VREF)
let offset[5] = op6.v(xdut.fb) - op6.v(VREF)
let offset[6] = op7.v(xdut.fb) - op7.v(VREF)
let offset[7] = op8.v(xdut.fb) - op8.v(VREF)
let offset_spread = 1000*(vecmax(offset) - vecmin(offset))
if offset_spread > 2
  echo "Error: FB - VREF spreads by $&offset_spread mV over the load points, so an operating point did not converge"
  quit 1
end

* ends of the range
let tail_100u = op1.v(VIN) - op1.v(xdut.xcore.xs1.tail)
let tail_20m = op8.v(VIN) - op8.v(xdut.xcore.xs1.tail)
let n1_100u = op1.v(xdut.xcore.n1)
let n1_20m = op8.v(xdut.xcore.n1)
let gate_100u = op1.v(xdut.gate)
let gate_20m = op8.v(xdut.gate)

* figures
let vout_error = 1000*vecmax(error_v)
let regulation = 1000*(vecmax(vout) - vecmin(vout))
let vout_1m_error = 1000*(vout[3] - 1.2)
echo "vout_error_mv = $&vout_error"
echo "regulation_mv = $&regulation"
echo "vout_1ma_mv = $&vout_1m_error"
echo "tail_vsd_100u_v = $&tail_100u"
echo "tail_vsd_20m_v = $&tail_20m"
echo "n1_100u_v = $&n1_100u"
echo "n1_20m_v = $&n1_20m"
echo "gate_100u_v = $&gate_100u"
echo "gate_20m_v = $&gate_20m"
echo "offset_spread_mv = $&offset_spread"
.endc

.end
