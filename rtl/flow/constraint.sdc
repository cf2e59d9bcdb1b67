# Controller constraints

set period 1.0

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# Inputs come from kit cells in the timer, and each THERM drives one
# driver-row inverter of about 8 fF.
set_input_transition 0.15 [all_inputs]
set_load 0.008 [all_outputs]

# UP changes at the comparator's decision after the clock's rise
# The loop clock rises once a loop period, after a cycle that decided, and
# falls about half a period later. UP moves at least 0.25 ns after the rise
# at ss and 0.1 ns at ff (large overdrive), and it is stable from 0.5 ns
# before the next rise. The maximum delay keeps that distance to the next
# rise at this period too, so UP's setup check here is the loop's. A session
# that times only ss libraries takes the ss minimum; any other, such as the
# flow's own sessions with both corners, takes the ff one.
set up_earliest 0.25
foreach library [get_libs *] {
  if {![string match {*__ss_*} [get_name $library]]} {
    set up_earliest 0.1
  }
}
set up_stable_before 0.5
set_input_delay -min $up_earliest -clock clk [get_ports up]
set_input_delay -max [expr {$period - $up_stable_before}] -clock clk [get_ports up]

# RST_N is released with EN while the controller clock rests high
# Its next rising edge comes a whole decision and floor later, so only
# recovery is checked.
set_input_delay [expr {$period / 2}] -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# THERM only has to settle within the period, the driver row switches after it
set_output_delay 0 -clock clk [get_ports therm*]

# Give the look-ahead enable two periods
# The enable is a cycle early (rtl/ldo_controller.sv), so every path through
# the boundary gates to the clock gaters and the UP copies holds two periods.
# The enable gates' outputs (o22a and or2, pin X) name the paths. Hold stays
# at the launching edge.
set boundary_outputs [get_pins -quiet {boundary*/X}]
if {[llength $boundary_outputs] != 8} {
  error "constraint.sdc: [llength $boundary_outputs] enable gate outputs found, not 8"
}
set_multicycle_path -setup 2 -through $boundary_outputs
set_multicycle_path -hold 1 -through $boundary_outputs
