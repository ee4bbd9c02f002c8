# Arrival at capture/D of the two-flop path
read_liberty $::env(UTMOST_FIN_LIBRARY)
read_liberty $::env(UTMOST_FIN_KIT_LIBRARY)
read_verilog $::env(UTMOST_FIN_VERILOG)
link_design two_flop

create_clock -name clk -period $::env(UTMOST_FIN_PERIOD_PS) [get_ports clk]
set_input_transition $::env(UTMOST_FIN_CLOCK_SLEW_PS) [get_ports clk]
# An ideal clock takes its slew at register pins from set_clock_transition and
# ignores the port's input transition, so we set both.
set_clock_transition $::env(UTMOST_FIN_CLOCK_SLEW_PS) [get_clocks clk]

# Querying arrivals before any timing update crashes sta 3.1.0, so we
# run the full update first.
sta::find_timing 1

# figures in ps and fF
proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}
set capture_d [get_pins capture/D]
set launch_qn [get_pins launch/QN]
figure arrival_rise_ps [get_property $capture_d arrival_max_rise]
figure arrival_fall_ps [get_property $capture_d arrival_max_fall]
figure arrival_rise_min_ps [get_property $capture_d arrival_min_rise]
figure arrival_fall_min_ps [get_property $capture_d arrival_min_fall]
figure launch_rise_ps [get_property $launch_qn arrival_max_rise]
figure launch_fall_ps [get_property $launch_qn arrival_max_fall]
figure clock_slew_ps [get_property [get_pins launch/CLK] slew_max_rise]
figure launch_load_ff [expr {[[get_nets launch_qn] capacitance [sta::cmd_scene] max] * 1e15}]

# setup and hold at capture/D; INF means the library gave OpenSTA no check there
foreach {name property} {setup_slack_ps slack_max hold_slack_ps slack_min} {
  set value [get_property $capture_d $property]
  if {[string is double -strict $value] && $value < 1e29} {
    figure $name $value
  } else {
    puts "unchecked_$name = 1"
  }
}
