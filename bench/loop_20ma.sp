nevis-rail 20 mA loop gain by Tian's method at the pass gate
* ---------------------------------------------------------------------------
* loop_20ma.sp    loop gain by Tian's method at the pass gate, code 16
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core_20ma.spice

.param iload = 1m
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* Regulator, opened at the pass gate
* ---------------------------------------------------------------------------

* The top cell cannot be opened from outside, so its five parts are placed
* here with the probe between the core's output and the pass device.
xctl   VIN VSS VREF EN ENF END ENBD power_control
xcore  VIN VSS VREF FB IBIAS VOUT GATEDRV ENF END ENBD ea_core_20ma
xpass  VIN GATE VOUT pass_device_20ma
xtrim  VIN VSS RST_N TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 trim_ctrl
xdiv   VOUT FB VSS
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 divider_trim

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
xpins  TRIM0  TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N VSS trim_hold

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
save v(gate) v(vout) v(gatedrv) i(vprobe) v(sel16) v(fb) v(vref)

* operating point, code 16 selected
op
let vgate = v(gate)
let vout = v(vout)
let select = v(sel16)
echo "vgate_v = $&vgate"
echo "vout_v = $&vout"
if abs(vout - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V, so the loop is not regulating"
  quit 1
end
let fb_error = abs(v(fb) - v(vref))
if fb_error > 5m
  echo "Error: FB is more than 5 mV from VREF, so the operating point is not a settled, regulating one"
  quit 1
end
if select < 0.9*supply
  echo "Error: tap 16 is not selected, so the trim register is not held at code 16"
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
