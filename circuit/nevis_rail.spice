* ---------------------------------------------------------------------------
* nevis_rail.spice    regulator top cell
* ---------------------------------------------------------------------------
.subckt nevis_rail VIN VSS VOUT VREF IBIAS EN
xctl  VIN VSS VREF EN ENF END ENBD power_control
xcore VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD ea_core
xpass VIN GATE VOUT pass_device
xdiv  VOUT FB VSS divider
.ends nevis_rail
