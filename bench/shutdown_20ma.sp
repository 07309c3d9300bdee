nevis-rail 20 mA shutdown current
* ---------------------------------------------------------------------------
* shutdown_20ma.sp    VIN current with EN held low
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice
.include ../circuit/nevis_rail_20ma.spice

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, EN low throughout, trim register held in reset
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start=0 level=0
xpins   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N 0 trim_hold

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N nevis_rail_20ma
xcload  VOUT  0  output_cap
rload   VOUT  0  1.2k

.control
save v(VOUT) i(vsense)
tran 20n 20u 0 50n

* power-down check
let last = length(v(VOUT)) - 1
if v(VOUT)[last] > 0.05
  echo "Error: VOUT is above 50 mV with EN low, so the regulator did not power down"
  quit 1
end

* current over the last microsecond
let drawn = -1e30
meas tran drawn avg i(vsense) from=19u to=20u
if drawn < -1e29
  echo "Error: the VIN current was not measured"
  quit 1
end

* figures
let drawn_ua = 1e6*drawn
echo "ivin_ua = $&drawn_ua"
.endc

.end
