nevis-rail shutdown current
* ---------------------------------------------------------------------------
* shutdown.sp    VIN current with EN held low
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.option method=gear

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, EN low throughout
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start=0 level=0

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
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
