# Test controller constraints

set period 50.0
create_clock -name tck -period $period [get_ports TCK]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# Propagate the clock once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks tck]
}

# Tester inputs
# The tester changes TDI on the falling edge of TCK. TMODE, EN and READY settle
# before the first TCK edge of a frame, and are timed from the same edge.
set tester_inputs [get_ports {TDI TMODE EN READY}]
set_input_delay -clock tck -clock_fall -max 5.0 $tester_inputs
set_input_delay -clock tck -clock_fall -min 0.0 $tester_inputs
set_input_transition 0.5 [get_ports {TCK TDI TMODE EN READY}]

# Switch driver outputs
set driver_outputs [get_ports {CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP}]
set_output_delay -clock tck -max 10.0 $driver_outputs
set_output_delay -clock tck -min 0.0 $driver_outputs
set_load 0.02 $driver_outputs
