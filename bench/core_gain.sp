nevis-rail core gain from FB to the pass gate
* ---------------------------------------------------------------------------
* core_gain.sp    ea_core gain at 1 kHz, pass device as its load
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/pass_device.spice
.include ../circuit/divider.spice
.include ../circuit/ea_core.spice

.param iload = 1m

* supply and enables, driven high through 1 kOhm each
vvin    VIN   0     {vdd}
renf    VIN   ENF   1k
rend    VIN   END   1k
renbd   0     ENBD  1k

* sources
xvref   VREF  0     vref_source
xibias  VIN   VIN   IBIAS 0 ibias_source

* core, pass device, divider and load
xcore   VIN 0 VREF FB IBIAS VOUT GATE ENF END ENBD ea_core
xpass   VIN GATE VOUT pass_device
xdiv    VOUT FBDIV 0 divider
xcload  VOUT  0     output_cap
isink   VOUT  0     dc {iload}

* feedback opened above 1 Hz
* The divider closes the loop through 1 GOhm at DC, so the core sits at its
* own operating point, and 1 F carries the test signal onto FB.
rdc     FBDIV FB    1g
cac     FB    ACIN  1
vac     ACIN  0     dc 0 ac 1

.nodeset v(VOUT)=1.2 v(FB)=0.6

.control
save v(GATE) v(VOUT) v(FB)
op
let vout = v(VOUT)
if abs(vout - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V, so the core is not at its operating point"
  quit 1
end

ac dec 10 100 10k
let gain = db(v(GATE)/v(FB))
let gain_1k = -1e30
meas ac gain_1k find gain at=1k
if gain_1k < -1e29
  echo "Error: the gain at 1 kHz was not measured"
  quit 1
end
echo "gain_1k_db = $&gain_1k"
.endc

.end
