nevis-rail dropout with and without the undervoltage detector
* ---------------------------------------------------------------------------
* dropout.sp    VIN falls slowly from vdd, VOUT against VIN
* ---------------------------------------------------------------------------

.include fixture.spice
.include ../circuit/power_control.spice
.include ../circuit/ea_core.spice
.include ../circuit/nevis_rail.spice

.param iload=2m
.param tfall=2m
.csparam fall_time={tfall}

.option method=gear

* supply: up to vdd in 10 us with EN tied to it, held to 80 us, then down to
* 1.1 V over tfall, slowly against the loop
vvin    VIN   0    pwl(0 0 10u {vdd} 80u {vdd} {80u + tfall} 1.1)

* regulator as delivered
* The sink fades out below 0.1 V so that it never drives VOUT negative.
xref    VREF  0  vref_source
xbias   VIN VIN IBIAS 0 ibias_source
ren     VIN   EN 1k
xdut    VIN 0 VOUT VREF IBIAS EN nevis_rail
xcload  VOUT  0  output_cap
bsink   VOUT  0  i={iload}*(1-exp(-max(v(VOUT),0)/0.03))

* the same blocks with the detector's output tied to VIN, so that the loop
* alone sets the dropout
xref2   VREF2 0  vref_source
xbias2  VIN VIN IBIAS2 0 ibias_source
ren2    VIN   EN2 1k
xen2    VIN 0 EN2 VIN ENF2 ENBF2 END2 ENBD2 en_buffer
xcore2  VIN 0 VREF2 FB2 IBIAS2 VOUT2 GATE2 ENF2 END2 ENBD2 ea_core
xpass2  VIN GATE2 VOUT2 pass_device
xdiv2   VOUT2 FB2 0 divider
xcload2 VOUT2 0  output_cap
bsink2  VOUT2 0  i={iload}*(1-exp(-max(v(VOUT2),0)/0.03))

.control
save v(VIN) v(VOUT) v(VOUT2)
let stop = 80u + fall_time
tran 20n $&stop 0 500n

* VOUT before the fall, and the regulation check
let ref_uvlo = -1
let ref_loop = -1
meas tran ref_uvlo find v(VOUT) at=79u
meas tran ref_loop find v(VOUT2) at=79u
if abs(ref_uvlo - 1.2) > 0.1 | abs(ref_loop - 1.2) > 0.1
  echo "Error: VOUT is more than 100 mV from 1.2 V before VIN falls, so a regulator did not start"
  quit 1
end

* first fall of VOUT 1 % under its value before the fall
let limit_uvlo = 0.99*ref_uvlo
let limit_loop = 0.99*ref_loop
let drop_uvlo = -1
let drop_loop = -1
meas tran drop_uvlo when v(VOUT)=$&limit_uvlo fall=1 td=80u
meas tran drop_loop when v(VOUT2)=$&limit_loop fall=1 td=80u
if drop_uvlo < 80u | drop_loop < 80u
  echo "Error: VOUT did not fall 1 % before VIN reached 1.1 V"
  quit 1
end
meas tran vin_uvlo find v(VIN) at=$&drop_uvlo
meas tran vin_loop find v(VIN) at=$&drop_loop
let headroom = vin_loop - limit_loop

* figures
echo "vout_before_v = $&ref_uvlo"
echo "dropout_vin_v = $&vin_uvlo"
echo "dropout_vin_loop_v = $&vin_loop"
echo "dropout_v = $&headroom"
.endc

.end
