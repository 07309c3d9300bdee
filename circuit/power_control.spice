* ---------------------------------------------------------------------------
* power_control.spice    undervoltage detector and EN buffer
* ---------------------------------------------------------------------------
.subckt power_control VIN VSS VREF EN ENF END ENBD
xuv  VIN VSS VREF EN VIN_OK uvlo
xen  VIN VSS EN VIN_OK ENF ENBF END ENBD en_buffer

* estimated wire loads of the enables into the drawn core
cwf  ENF  VSS 10f
cwe  END  VSS 15f
cwb  ENBD VSS 15f
.ends power_control
