* ---------------------------------------------------------------------------
* ea_core.spice    error-amplifier core, the drawn cell
* ---------------------------------------------------------------------------
.subckt ea_core VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD
xbias VIN VSS IBIAS ENF ENBD END PBIAS NBIAS NCAS bias
xs1   VIN VSS VREF FB N1 PBIAS NCAS stage1
xs2   VIN VSS N1 GATE NBIAS END stage2
xcomp VIN VSS VOUT N1 END ENBD compensation
.ends ea_core
