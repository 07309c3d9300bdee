nevis-rail 20 mA quiescent current by block
* ---------------------------------------------------------------------------
* quiescent_20ma.sp    VIN current less load, each block apart
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice

.option method=gear

* The blocks are placed as nevis_rail_20ma and ea_core_20ma place them, each
* fed through its own 0 V source, so the bench reads every block's share.

* supply and senses
vvin    vin_src 0      {vdd}
vctl    vin_src vin_ctl   0
vbias   vin_src vin_bias  0
vs1     vin_src vin_s1    0
vs2     vin_src vin_s2    0
vcomp   vin_src vin_comp  0
vpass   vin_src vin_pass  0
vtrim   vin_src vin_trim  0

* sources, trim register held in reset
xref    VREF  0  vref_source
xbias   vin_src vin_bias IBIAS 0 ibias_source
xen     EN    0  en_driver start={vdd} level={vdd}
xpins   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N 0 trim_hold

* regulator blocks
xctl    vin_ctl  0 VREF EN ENF END ENBD power_control
xbiasb  vin_bias 0 IBIAS ENF ENBD END PBIAS NBIAS NCAS bias
xs1     vin_s1   0 VREF FB N1 PBIAS NCAS stage1
xs2     vin_s2   0 N1 GATE NBIAS END stage2_20ma
xcomp   vin_comp 0 VOUT N1 END ENBD compensation
xpass   vin_pass GATE VOUT pass_device_20ma
xtrim   vin_trim 0 RST_N TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+       SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 
+       SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 trim_ctrl
xdiv    VOUT FB 0
+       SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 
+       SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 divider_trim

* load, plateaus of 0.1, 1 and 20 mA with 1 us edges
xcload  VOUT  0  output_cap
isink   VOUT  0  pwl(0 0.1m  30u 0.1m  31u 1m  61u 1m  62u 20m  92u 20m)

* The loop has other operating points with the gate at a rail, so the
* solver starts near regulation.
.nodeset v(VOUT)=1.2 v(FB)=0.6

.control
save v(VOUT) i(vctl) i(vbias) i(vs1) i(vs2) i(vcomp) i(vpass) i(vtrim)
tran 20n 92u 0 50n

* plateau ends, 0.1, 1 and 20 mA
let unset = -1e30
let iq_worst = unset
let plateau = 0
foreach load 100u 1m 20m
  let drawn = $load
  let to = 30u + 31u*plateau
  let from = to - 1u
  let vout_avg = unset
  let control_a = unset
  let bias_a = unset
  let stage1_a = unset
  let stage2_a = unset
  let compensation_a = unset
  let pass_a = unset
  let trim_logic_a = unset
  meas tran vout_avg avg v(VOUT) from=$&from to=$&to
  meas tran control_a avg i(vctl) from=$&from to=$&to
  meas tran bias_a avg i(vbias) from=$&from to=$&to
  meas tran stage1_a avg i(vs1) from=$&from to=$&to
  meas tran stage2_a avg i(vs2) from=$&from to=$&to
  meas tran compensation_a avg i(vcomp) from=$&from to=$&to
  meas tran pass_a avg i(vpass) from=$&from to=$&to
  meas tran trim_logic_a avg i(vtrim) from=$&from to=$&to
  if vout_avg < -1e29 | control_a < -1e29 | bias_a < -1e29 | stage1_a < -1e29 | stage2_a < -1e29 | compensation_a < -1e29 | pass_a < -1e29 | trim_logic_a < -1e29
    echo "Error: a current on the $load plateau was not measured"
    quit 1
  end
  if abs(vout_avg - 1.2) > 0.1
    echo "Error: VOUT is more than 100 mV from 1.2 V on the $load plateau, so the loop is not regulating"
    quit 1
  end

  * the pass device carries the load and the divider's current
  let iq = 1e6*(control_a + bias_a + stage1_a + stage2_a + compensation_a + pass_a + trim_logic_a - drawn)
  echo "iq_ua_$load = $&iq"
  let control_ua = 1e6*control_a
  echo "control_ua_$load = $&control_ua"
  let bias_ua = 1e6*bias_a
  echo "bias_ua_$load = $&bias_ua"
  let stage1_ua = 1e6*stage1_a
  echo "stage1_ua_$load = $&stage1_ua"
  let stage2_ua = 1e6*stage2_a
  echo "stage2_ua_$load = $&stage2_ua"
  let compensation_ua = 1e6*compensation_a
  echo "compensation_ua_$load = $&compensation_ua"
  let pass_ua = 1e6*(pass_a - drawn)
  echo "pass_divider_ua_$load = $&pass_ua"
  let trim_logic_ua = 1e6*trim_logic_a
  echo "trim_logic_ua_$load = $&trim_logic_ua"
  if iq > iq_worst
    let iq_worst = iq
  end
  let plateau = plateau + 1
end

if plateau <> 3
  echo "Error: the load plateaus were not all measured"
  quit 1
end
echo "iq_ua = $&iq_worst"
.endc

.end
