nevis-rail 20 mA output noise
* ---------------------------------------------------------------------------
* noise_20ma.sp    output noise from 100 Hz to 100 kHz, code 16
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice
.include ../circuit/nevis_rail_20ma.spice

.param iload=1m

* KLU gives wrong .noise results, so the Sparse solver is used.
* At ff_rchigh the operating point's gmin steps need more than the default
* 100 iterations; without itl1=300 ngspice falls back to a transient
* operating point that stops short of the settled loop
* (doc/notes/dc-sweep-transient-fallback.md).
.option sparse itl1=300

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, reference resistor silent, trim register held in reset
xref    VREF  0  vref_source noisy=0 ac_magnitude=1
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}
xpins   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N 0 trim_hold

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N nevis_rail_20ma
xcload  VOUT  0  output_cap
isink   VOUT  0  dc {iload}

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
* operating point
op
if abs(v(VOUT) - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at the operating point, so the loop is not regulating"
  quit 1
end
* An operating point taken from ngspice's transient fallback can stop short
* of the settled loop.
let fb_error = abs(v(xdut.fb) - v(VREF))
if fb_error > 5m
  echo "Error: FB is more than 5 mV from VREF, so the operating point is not a settled, regulating one"
  quit 1
end

* integrated output noise
noise v(VOUT) v.xref.vsrc dec 20 100 100k
setplot noise2
let total = -1
let total = onoise_total
if total <= 0
  echo "Error: the output noise was not computed"
  quit 1
end

* figures
let total_uv = 1e6*total
echo "vnoise_uvrms = $&total_uv"

* curve for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat onoise_spectrum
.endc

.end
