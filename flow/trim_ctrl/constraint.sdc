# ---------------------------------------------------------------------------
# constraint.sdc    trim register clocked by TRIM_LOAD
# ---------------------------------------------------------------------------

current_design trim_ctrl

# TRIM_LOAD is a slow strobe from the SoC's fuse sequencer
set period 100.0
create_clock -name trim_load -period $period [get_ports TRIM_LOAD]

# TRIM settles well before the strobe and holds past it
set_input_delay  [expr {0.2 * $period}] -clock trim_load [get_ports {TRIM[*]}]
set_input_delay  [expr {0.2 * $period}] -clock trim_load [get_ports RST_N]
set_output_delay [expr {0.2 * $period}] -clock trim_load [get_ports {SEL[*]}]

set_load 0.005 [all_outputs]
