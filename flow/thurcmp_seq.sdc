source /opt/signoff/sdc.tcl

set period 20.0
set core [llength [get_ports -quiet RESET_B]]

# CLOCK
# The core is clocked at its CLK port by GCLK, the gated clock of the always-on part.
set clock [expr {$core ? "GCLK" : "CLK"}]
create_clock -name $clock -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set outside [at_mean_arrival $clock]

# The two parts share each crossing between them half and half. RUNNING leaves on the falling
# edge, so its crossing has half a period, also shared half and half.
if {$core} {
  set pins [get_ports {CODE[*] HYST[*]}]
  set crossings [get_ports {CODE_Q* HYST_Q* READY SAME}]
  set_input_delay {*}$outside -max [expr {0.2 * $period}] $pins
  set_input_delay {*}$outside -min [expr {0.05 * $period}] $pins
  set_input_delay {*}$outside -clock_fall -max [expr {0.25 * $period}] [get_ports RESET_B]
  set_input_delay {*}$outside -clock_fall -min [expr {0.05 * $period}] [get_ports RESET_B]
  set_output_delay {*}$outside -max [expr {0.5 * $period}] $crossings
  set_output_delay {*}$outside -min 0.0 $crossings
} else {
  set crossings [get_ports CORE_*]
  set pins [get_ports {CODE_Q* HYST_Q* PDI HOLD READY}]
  set_input_delay {*}$outside -max [expr {0.5 * $period}] $crossings
  set_input_delay {*}$outside -min [expr {0.05 * $period}] $crossings
  set_output_delay {*}$outside -max [expr {0.2 * $period}] $pins
  set_output_delay {*}$outside -min 0.0 $pins
  set_output_delay {*}$outside -max [expr {0.25 * $period}] [get_ports RUNNING]
  set_output_delay {*}$outside -min 0.0 [get_ports RUNNING]

  # PD is asynchronous, and its release is synchronised by awake_stage and running_stage. It
  # gets a bound of half a period to the reset and the outputs, and no hold check.
  set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from [get_ports PD]
  set_false_path -hold -from [get_ports PD]

  # GCLK has no output delay. It is the clock of the core, which times it from its CLK port.
}
