nevis-rail 20 mA supply rejection
* ---------------------------------------------------------------------------
* psrr_20ma.sp    AC supply rejection at 1 and 10 kHz, code 16
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice
.include ../circuit/nevis_rail_20ma.spice

.param iload=20m

* supply and sense
vvin    vin_src 0    dc {vdd} ac 1
vsense  vin_src VIN  0

* sources, trim register held in reset
xref    VREF  0  vref_source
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
save v(VOUT) v(xdut.gate)

* operating point
op
if abs(v(VOUT) - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V at the operating point, so the loop is not regulating"
  quit 1
end

* M12's source is VSS, so its VDS is the gate voltage.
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

* curve for the datasheet, 10 Hz to 100 MHz
ac dec 20 10 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.dat v(VOUT)
.endc

.end
