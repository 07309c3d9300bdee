nevis-rail supply rejection
* ---------------------------------------------------------------------------
* psrr.sp    AC supply rejection, 1 and 10 kHz and to 100 MHz
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param iload=2m

* supply and sense
vvin    vin_src 0    dc {vdd} ac 1
vsense  vin_src VIN  0

* sources
xref    VREF  0  vref_source
xbias   vin_src VIN IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}

* regulator and load
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
isink   VOUT  0  dc {iload}

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

.control
save v(VOUT) v(xdut.gate)

* operating point
op
if abs(v(VOUT) - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at the operating point, so the loop is not regulating"
  quit 1
end

* M12's source is VSS, so its VDS is the gate voltage. Its VDSAT is a device
* probe, which the extracted core renumbers, so it is read on the schematic.
let m12_vds = v(xdut.gate)
set m12_vds = "$&m12_vds"

* rejection, VIN has unit amplitude
ac dec 20 100 100k
let gain_1k = 1
let gain_10k = 1
meas ac gain_1k  find vdb(VOUT) at=1k
meas ac gain_10k find vdb(VOUT) at=10k
if gain_1k > 0.5 | gain_10k > 0.5
  echo "Error: the supply rejection was not found, or VOUT gains on VIN"
  quit 1
end

* figures
echo "psrr_1k_db = $&gain_1k"
echo "psrr_10k_db = $&gain_10k"
echo "m12_vds_v = $m12_vds"

* curve for the datasheet, 10 Hz to 100 MHz, and its weakest point
ac dec 20 10 100meg
let rejection = vdb(VOUT)
let worst = vecmax(rejection)
let at_worst = vecmax(real(frequency)*(rejection ge worst))
if length(rejection) < 100 | at_worst < 10
  echo "Error: the wide supply rejection sweep did not run"
  quit 1
end
echo "psrr_worst_db = $&worst"
echo "psrr_worst_hz = $&at_worst"
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.dat v(VOUT)
.endc

.end
