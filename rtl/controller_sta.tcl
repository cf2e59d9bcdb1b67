# Controller timing at one Liberty corner

set liberty $::env(CONTROLLER_LIBERTY)
set netlist $::env(CONTROLLER_NETLIST)
set buffer $::env(CONTROLLER_BUFFER)

# Assume the loop's figures
# A 2 ns clock is the slow corner's expected period; the slack of each path
# is turned back into the clock interval it needs, so the period only sets
# the pulse-width slack. Input edges are a kit-cell edge; each THERM output
# drives one driver-row inverter (2 um / 1 um, about 8 fF).
set period 2.0
set low_pulse 0.7
set input_slew 0.15
set therm_load 0.008
set wire_base 0.001
set wire_per_sink 0.0007

proc print_figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

proc worst_slack {paths} {
  if {[llength $paths] == 0} {
    puts "controller_sta: no path found"
    exit 1
  }
  return [get_property [lindex $paths 0] slack]
}

# Load the synthesised controller
read_liberty $liberty
read_verilog $netlist
link_design ldo_controller

# Constrain the clock and the ports
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $input_slew [all_inputs]
set_input_delay 0 -clock clk [get_ports {up rst_n}]
set_output_delay 0 -clock clk [all_outputs]

# Estimate wire load as in the cell netlist
foreach net [get_nets *] {
  set sinks [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  set_load [expr {$wire_base + $wire_per_sink * $sinks}] $net
}
set_load -pin_load $therm_load [all_outputs]

# Time flop to mux to flop
# Only the neighbour inputs of the muxes carry this one-period path; the
# selects are timed below.
set muxes [get_cells -filter "ref_name == sky130_fd_sc_hd__mux2i_1" *]
set neighbour_pins [get_pins -of_objects $muxes -filter "lib_pin_name =~ A*"]
set slack [worst_slack [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
  -through $neighbour_pins -to [all_registers -data_pins]]]
print_figure register_path_ns [expr {$period - $slack}]

# Time flop to enable to clock gates
# The enable looks a cycle ahead (rtl/ldo_controller.sv). Settled within one
# period it clocks only the groups near the boundary; settling later clocks
# idle groups too, which costs energy only. The code stays right while two
# successive intervals hold the path. Both the half and the group gaters'
# GATE pins end it.
set slack [worst_slack [find_timing_paths -path_delay max -to [get_pins -hierarchical */GATE]]]
print_figure gate_path_ns [expr {$period - $slack}]
print_figure gate_interval_ns [expr {($period - $slack) / 2}]

# Time flop to enable to UP copy to flop
# The same enable gates each group's copy of UP, with the same two intervals
set copy_enable_pins [get_pins -of_objects [get_cells -filter "ref_name == sky130_fd_sc_hd__nand2_1" copy*] \
  -filter "lib_pin_name == A"]
set slack [worst_slack [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
  -through $copy_enable_pins -to [all_registers -data_pins]]]
print_figure select_path_ns [expr {$period - $slack}]
print_figure select_interval_ns [expr {($period - $slack) / 2}]

# Time UP about the clock
# The hold figure is how long UP must stay after the clock's rise
set slack [worst_slack [find_timing_paths -path_delay max -from [get_ports up]]]
print_figure up_setup_ns [expr {$period - $slack}]
set slack [worst_slack [find_timing_paths -path_delay min -from [get_ports up]]]
print_figure up_hold_ns [expr {-$slack}]

# Check hold between flops
set slack [worst_slack [find_timing_paths -path_delay min -from [all_registers -clock_pins] \
  -to [all_registers -data_pins]]]
print_figure register_hold_slack_ns $slack

# Time the reset release ahead of the clock
set slack [worst_slack [find_timing_paths -path_delay max -from [get_ports rst_n]]]
print_figure reset_recovery_ns [expr {$period - $slack}]

# Time clock to THERM, latest and earliest
set latest [find_timing_paths -path_delay max -to [all_outputs] -group_path_count 64 -endpoint_path_count 1]
print_figure clock_to_therm_max_ns [expr {$period - [worst_slack $latest]}]
set earliest [find_timing_paths -path_delay min -to [all_outputs] -group_path_count 64 -endpoint_path_count 1]
print_figure clock_to_therm_min_ns [worst_slack $earliest]

# Take the slowest THERM edges
set rise 0.0
set fall 0.0
foreach port [get_ports therm*] {
  set rise [expr {max($rise, [get_property $port slew_max_rise])}]
  set fall [expr {max($fall, [get_property $port slew_max_fall])}]
}
print_figure therm_rise_ns $rise
print_figure therm_fall_ns $fall

# Check the narrowest clock pulses
# First a high pulse of half the period, then the narrowest low pulse of
# 0.7 ns; the clock's delay through two gaters stretches one phase and
# shrinks the other.
report_check_types -min_pulse_width -verbose
create_clock -name clk -period $period -waveform [list 0 [expr {$period - $low_pulse}]] [get_ports clk]
set_propagated_clock [all_clocks]
puts [format "Pulse check with a %.2f ns low phase" $low_pulse]
report_check_types -min_pulse_width -verbose

# Time the output buffer of the cosimulation wrapper
read_verilog $buffer
link_design controller_buffer
create_clock -name virtual -period $period
set_input_transition [expr {max($rise, $fall)}] [get_ports A]
set_input_delay 0 -clock virtual [get_ports A]
set_output_delay 0 -clock virtual [get_ports X]
set_load [expr {$therm_load + $wire_base}] [get_ports X]
set slack [worst_slack [find_timing_paths -path_delay max -to [get_ports X]]]
print_figure buffer_max_ns [expr {$period - $slack}]
set slack [worst_slack [find_timing_paths -path_delay min -to [get_ports X]]]
print_figure buffer_min_ns $slack
