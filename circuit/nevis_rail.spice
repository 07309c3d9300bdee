* ---------------------------------------------------------------------------
* nevis_rail.spice    regulator top cell
* ---------------------------------------------------------------------------
.subckt nevis_rail VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS VREF FB IBIAS EN VOUT GATE ea_core
xpass VIN GATE VOUT pass_device
xdiv  VOUT FB VSS divider
.ends nevis_rail
