* ---------------------------------------------------------------------------
* nevis_rail_20ma.spice    trimmed 20 mA regulator top cell
* ---------------------------------------------------------------------------
.subckt nevis_rail_20ma VIN VSS VOUT VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_LOAD RST_N
xctl  VIN VSS VREF EN ENF END ENBD power_control
xcore VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD ea_core_20ma
xpass VIN GATE VOUT pass_device_20ma

* trim register and tap selects, powered from VIN in power-down too
xtrim VIN VSS RST_N TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+     SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+     SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 trim_ctrl
xdiv  VOUT FB VSS
+     SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+     SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 divider_trim
.ends nevis_rail_20ma

