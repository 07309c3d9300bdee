nevis-rail EN input levels and capacitance
* ---------------------------------------------------------------------------
* en_input.sp    EN swept both ways, pin current and capacitance at the rails
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param iload=1m
.csparam supply={vdd}

* supply and sense
vvin    vin_src 0    {vdd}
vsense  vin_src VIN  0

* sources, EN driven directly so that its current is the pin's
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
ven     EN    0  dc 0 ac 1

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
rload   VOUT  0  {1.2/iload}

.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(EN) v(VOUT) v(xdut.enf) i(ven)
let half = 0.5*supply
set half_v = "$&half"

* EN rising from VSS, then falling from VIN; the macro's enable is ENF.
* Each analysis opens a new plot, so every result is kept in a variable.
dc ven 0 $&supply 10m
let on_level = -1
meas dc on_level when v(xdut.enf)=$half_v rise=1
if on_level < 0
  echo "Error: the EN buffer did not switch on in the rising EN sweep"
  quit 1
end
let leak_low = -1e6*i(ven)[0]
set on_v = "$&on_level"
set leak_low_ua = "$&leak_low"

dc ven $&supply 0 -10m
let off_level = -1
meas dc off_level when v(xdut.enf)=$half_v fall=1
if off_level < 0
  echo "Error: the EN buffer did not switch off in the falling EN sweep"
  quit 1
end
let leak_high = -1e6*i(ven)[0]
let final = v(VOUT)[0]
if abs(final - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V with EN at VIN"
  quit 1
end
set off_v = "$&off_level"
set leak_high_ua = "$&leak_high"

* pin capacitance at 1 MHz, EN at VSS and at VIN
alter ven dc = 0
ac lin 1 1meg 1meg
let c_low = -1
let c_low = 1e15*imag(-i(ven))/(2*pi*1e6)
if c_low <= 0
  echo "Error: the EN pin capacitance with EN low was not found"
  quit 1
end
set cap_low_ff = "$&c_low"
alter ven dc = $&supply
ac lin 1 1meg 1meg
let c_high = -1
let c_high = 1e15*imag(-i(ven))/(2*pi*1e6)
if c_high <= 0
  echo "Error: the EN pin capacitance with EN high was not found"
  quit 1
end

* figures
echo "en_on_v = $on_v"
echo "en_off_v = $off_v"
echo "en_leak_low_ua = $leak_low_ua"
echo "en_leak_high_ua = $leak_high_ua"
echo "en_cap_low_ff = $cap_low_ff"
echo "en_cap_high_ff = $&c_high"
.endc

.end
