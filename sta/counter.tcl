# Counter mapped on our flops, timed at one clock period
read_liberty $::env(UTMOST_FIN_LIBRARY)
set ours [get_name [get_libs *]]

# The kit's FAx1 and HAxp5 carry timing groups on output pins, which sta
# reports as message 1212 while reading. The mapping keeps both cells out of
# the netlist, so we mute that one message for this file only.
suppress_msg 1212
read_liberty $::env(UTMOST_FIN_SIMPLE_LIBRARY)
unsuppress_msg 1212
read_liberty $::env(UTMOST_FIN_INVBUF_LIBRARY)

read_verilog $::env(UTMOST_FIN_NETLIST)
link_design counter

# constraints
set period 1000
if {[info exists ::env(UTMOST_FIN_PERIOD_PS)]} {
  set period $::env(UTMOST_FIN_PERIOD_PS)
}
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [all_inputs]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load 1 [all_outputs]

# sta 3.1.0 crashes on slack queries made before a timing update, so we
# force a full one here.
sta::find_timing 1

# figures in ps and fF
proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

proc finite_figure {name value} {
  if {[string is double -strict $value] && abs($value) < 1e29} {
    figure $name $value
  } else {
    puts "unchecked_$name = 1"
  }
}

# Every slack is read the same way, so the worst over all endpoints and the worst over
# the register endpoints compare exactly (worst_slack_cmd and a path's slack property
# differed in the fourth decimal).
proc worst_slack {delay args} {
  set ends [find_timing_paths {*}$args -path_delay $delay -group_path_count 1000 \
              -endpoint_path_count 1]
  set worst 1e30
  foreach end $ends {
    set worst [expr {min($worst, [get_property $end slack])}]
  }
  return [list $worst [llength $ends]]
}

finite_figure setup_slack_ps [lindex [worst_slack max] 0]
finite_figure hold_slack_ps [lindex [worst_slack min] 0]

# register to register
set launch [all_registers -clock_pins]
set capture [all_registers -data_pins]
foreach {name delay} {register_setup_slack_ps max register_hold_slack_ps min} {
  lassign [worst_slack $delay -from $launch -to $capture] worst count
  finite_figure $name $worst
  if {$delay eq "max"} {
    figure register_endpoints $count
  }
}

# flops
set flops [all_registers -cells]
set our_flops 0
foreach flop $flops {
  if {[get_name [get_property [get_property $flop liberty_cell] library]] eq $ours} {
    incr our_flops
  }
}
figure flops [llength $flops]
figure our_flops $our_flops

# slew and capacitance limits
finite_figure max_slew_slack_ps [sta::max_slew_check_slack]
finite_figure max_capacitance_slack_ff [sta::max_capacitance_check_slack]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]

# Both reports print nothing on a clean design; any line they write is left
# for the caller to reject.
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose
