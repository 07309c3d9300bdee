* ---------------------------------------------------------------------------
* model_netlist.spice    regulator blocks with known answers
* ---------------------------------------------------------------------------

* error amplifier: offset 1.3 mV, gain 1500 about 0.9 V, clamped to the rails
* rn is the core's own noise, 10 kOhm in series with FB. IBIAS reaches GATE
* through a coupling capacitor only, so it carries the bias source's noise
* and moves nothing at DC.
.subckt ea_core VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD
rib    IBIAS VSS  200k
cib    IBIAS ibac 1
rac    ibac  VSS  1meg noisy=0
rn     nn    VSS  10k
bgate  GATE  VSS  V = {min(max(0.9 + 1500*(V(FB) - V(VREF) + V(nn) - 1.3m) + 0.2*V(ibac), 0), 1.8)}
.ends ea_core

* square law, k = 10 mA/V2, VT = 0.4 V, lambda = 0.2 /V
.subckt pass_device VIN GATE VOUT
bpass  VIN VOUT I = {10m*pow(max(V(VIN) - V(GATE) - 0.4, 0), 2)*(1 + 0.2*(V(VIN) - V(VOUT)))}
.ends pass_device

* ratio 299/600
.subckt divider VOUT FB VSS
rup    VOUT FB  301k
rlow   FB   VSS 299k
.ends divider

.subckt uvlo VIN VSS VREF EN VIN_OK
rok    VIN_OK VIN 1k
.ends uvlo

.subckt en_buffer VIN VSS EN VIN_OK ENF ENBF END ENBD
rf     ENF  EN  1k
rbf    ENBF VSS 1k
re     END  VIN 1k
rd     ENBD VSS 1k
.ends en_buffer
