* ---------------------------------------------------------------------------
* ea_core_20ma.spice    error-amplifier core of the 20 mA variant
* ---------------------------------------------------------------------------
.subckt ea_core_20ma VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD
xbias VIN VSS IBIAS ENF ENBD END PBIAS NBIAS NCAS bias
xs1   VIN VSS VREF FB N1 PBIAS NCAS stage1
xs2   VIN VSS N1 GATE NBIAS END stage2_20ma
xcomp VIN VSS VOUT N1 END ENBD compensation
.ends ea_core_20ma
