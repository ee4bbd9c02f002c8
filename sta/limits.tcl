# Max slew and max capacitance checks on the two-flop path
set here [file dirname [file normalize [info script]]]
read_liberty $::env(UTMOST_FIN_LIBRARY)
read_liberty $::env(UTMOST_FIN_KIT_LIBRARY)
read_verilog [file join $here two_flop.v]
link_design two_flop

create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports clk]
set_input_transition $::env(UTMOST_FIN_DATA_SLEW_PS) [get_ports din]
set_load $::env(UTMOST_FIN_LOAD_FF) [get_ports dout]

# OpenSTA 3.1.0 drops capacitance violations smaller than 1 fF from -violators
# (a fuzzy compare in farads), so we list every pin with its status instead.
report_check_types -max_slew -max_capacitance -max_count 20
