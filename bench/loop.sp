nevis-rail loop gain by Tian's method at the pass gate
* ---------------------------------------------------------------------------
* loop.sp    loop gain by Tian's method at the pass gate
* ---------------------------------------------------------------------------

.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include fixture.spice

.param iload = 1m

* ---------------------------------------------------------------------------
* Regulator, opened at the pass gate
* ---------------------------------------------------------------------------

* The top cell cannot be opened from outside, so its four parts are placed
* here with the probe between the core's output and the pass device.
xctl   VIN VSS VREF EN ENF END ENBD power_control
xcore  VIN VSS VREF FB IBIAS VOUT GATEDRV ENF END ENBD ea_core
xpass  VIN GATE VOUT pass_device
xdiv   VOUT FB VSS divider

* probe
* vprobe has its plus side on GATEDRV and iprobe injects into GATEDRV.
* scripts/tian.py takes v(gatedrv) and i(vprobe) in this sense.
vprobe GATEDRV GATE     dc 0 ac 1
iprobe VSS     GATEDRV  dc 0 ac 0

* ---------------------------------------------------------------------------
* Supplies, inputs and load
* ---------------------------------------------------------------------------

vvin   VIN    0         dc {vdd}
vvss   VSS    0         dc 0

xvref  VREF   VSS       vref_source
xibias VIN    VIN IBIAS VSS ibias_source
xen    EN     VSS       en_driver start={vdd} level={vdd}

* current sink, the harder load for stability
isink  VOUT   VSS       dc {iload}
xcload VOUT   VSS       output_cap

* The loop also holds a state with the pass device off, so start the
* operating point near regulation.
.nodeset v(VOUT)=1.2 v(FB)=0.6

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(gate) v(vout) v(gatedrv) i(vprobe)

* operating point
op
let vgate = v(gate)
let vout = v(vout)
echo "vgate_v = $&vgate"
echo "vout_v = $&vout"
if abs(vout - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V, so the loop is not regulating"
  quit 1
end

* voltage injection
ac dec 40 1 1g
wrdata tian_voltage.dat v(gatedrv) i(vprobe)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
wrdata tian_current.dat v(gatedrv) i(vprobe)
.endc

.end
