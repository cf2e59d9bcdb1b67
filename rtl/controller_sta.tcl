# Controller timing at one Liberty corner on the routed layout

set liberty $::env(CONTROLLER_LIBERTY)
set netlist $::env(CONTROLLER_NETLIST)
set parasitics $::env(CONTROLLER_SPEF)
set buffer $::env(CONTROLLER_BUFFER)

# Assume the loop's figures
# A 2 ns clock with equal phases; the slack of each path is turned back into
# the clock interval or the port pulse it needs, so the period itself sets
# no figure. Input edges are a kit-cell edge; each THERM output drives one
# driver-row inverter (2 um / 1 um, about 8 fF) beside its routed wire.
set period 2.0
set high [expr {$period / 2}]
set input_slew 0.15
set therm_load 0.008

proc print_figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

# Take the worst slack of the paths found
# A missing path fails the run, so no figure is ever left out.
proc worst_slack {what paths} {
  if {[llength $paths] == 0} {
    puts "controller_sta: no path for $what"
    exit 1
  }
  return [get_property [lindex $paths 0] slack]
}

# Load the routed controller and its parasitics
read_liberty $liberty
read_verilog $netlist
link_design ldo_controller
read_spef $parasitics

# List the drivers without parasitics
# Only the tie cells, which abut their loads, may lack them.
proc capture {command} {
  sta::redirect_string_begin
  uplevel 1 $command
  return [sta::redirect_string_end]
}
set annotation [capture {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found (\d+) unannotated drivers\.} $annotation -> count]} {
  puts "controller_sta: no parasitic annotation report"
  exit 1
}
set unannotated {}
foreach line [lrange [split [string range $annotation [string first "unannotated drivers." $annotation] end] "\n"] 1 $count] {
  set pin [string trim $line]
  if {![regexp {/(HI|LO)$} $pin]} {
    lappend unannotated $pin
  }
}

# Constrain the clock and the ports, derated by 5 % as in sign-off
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_transition $input_slew [all_inputs]
set_input_delay 0 -clock clk [get_ports {up rst_n}]
set_output_delay 0 -clock clk [all_outputs]
set_load -pin_load $therm_load [all_outputs]

# Time flop to mux to flop
# Only the neighbour inputs of the muxes carry this one-period path; the
# selects are timed below.
set muxes [get_cells -filter "ref_name =~ sky130_fd_sc_hd__mux2i_*" step*]
set neighbour_pins [get_pins -of_objects $muxes -filter "direction == input && lib_pin_name =~ A*"]
set slack [worst_slack "flop to mux to flop" [find_timing_paths -path_delay max \
  -from [all_registers -clock_pins] -through $neighbour_pins -to [all_registers -data_pins]]]
print_figure register_path_ns [expr {$period - $slack}]

# Time flop to enable to clock gates
# The enable looks a cycle ahead (rtl/ldo_controller.sv). Settled within one
# period it clocks only the groups near the boundary; settling later clocks
# idle groups too, which costs energy only. The code stays right while two
# successive intervals hold the path.
set enable_pins [get_pins {boundary*/X}]
set slack [worst_slack "flop to clock gate" [find_timing_paths -path_delay max \
  -through $enable_pins -to [get_pins -hierarchical */GATE]]]
print_figure gate_path_ns [expr {$period - $slack}]
print_figure gate_interval_ns [expr {($period - $slack) / 2}]

# Time flop to enable to UP copy to flop
# The same enable gates each pair's copy of UP, with the same two intervals
set slack [worst_slack "flop to UP copy to flop" [find_timing_paths -path_delay max \
  -through $enable_pins -to [all_registers -data_pins]]]
print_figure select_path_ns [expr {$period - $slack}]
print_figure select_interval_ns [expr {($period - $slack) / 2}]

# Time UP about the clock
# The setup figure is how long UP must be stable before the clock's rise at
# the port, the hold figure how long it must stay after it.
set slack [worst_slack "UP setup" [find_timing_paths -path_delay max -from [get_ports up]]]
print_figure up_setup_ns [expr {$period - $slack}]
set slack [worst_slack "UP hold" [find_timing_paths -path_delay min -from [get_ports up]]]
print_figure up_hold_ns [expr {-$slack}]

# Check hold between flops
set slack [worst_slack "flop hold" [find_timing_paths -path_delay min -from [all_registers -clock_pins] \
  -to [all_registers -data_pins]]]
print_figure register_hold_slack_ns $slack

# Time the reset release ahead of the clock
set slack [worst_slack "reset recovery" [find_timing_paths -path_delay max -from [get_ports rst_n]]]
print_figure reset_recovery_ns [expr {$period - $slack}]

# Time clock to THERM, latest and earliest
set slack [worst_slack "clock to THERM" [find_timing_paths -path_delay max -to [all_outputs]]]
print_figure clock_to_therm_max_ns [expr {$period - $slack}]
set slack [worst_slack "clock to THERM" [find_timing_paths -path_delay min -to [all_outputs]]]
print_figure clock_to_therm_min_ns $slack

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
# OpenSTA checks each flop's clock pin against its Liberty width, with the
# gaters' and buffers' unequal rise and fall delays. The port pulse each
# phase needs is the phase at the port less the worst slack of that phase.
set report [capture {report_check_types -min_pulse_width -max_count 100000 -digits 4}]
puts $report
set widths [dict create high {} low {}]
foreach line [split $report "\n"] {
  if {[regexp {^\s*\S+ \((high|low)\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)\s*$} \
      $line -> phase required actual slack]} {
    dict lappend widths $phase $slack
  }
}
foreach phase {high low} {
  set slacks [dict get $widths $phase]
  if {[llength $slacks] == 0} {
    puts "controller_sta: no $phase pulse-width check"
    exit 1
  }
  print_figure pulse_${phase}_ns [expr {$high - [tcl::mathfunc::min {*}$slacks]}]
}

# Stop on missing parasitics
# Every figure above is judged on the routed wires, so a driver without
# them fails the run after the figures are printed for inspection.
if {[llength $unannotated] > 0} {
  puts "controller_sta: drivers without parasitics: $unannotated"
  exit 1
}

# Time the output buffer of the cosimulation wrapper
read_verilog $buffer
link_design controller_buffer
create_clock -name virtual -period $period
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_transition [expr {max($rise, $fall)}] [get_ports A]
set_input_delay 0 -clock virtual [get_ports A]
set_output_delay 0 -clock virtual [get_ports X]
set_load $therm_load [get_ports X]
set slack [worst_slack "wrapper buffer" [find_timing_paths -path_delay max -to [get_ports X]]]
print_figure buffer_max_ns [expr {$period - $slack}]
set slack [worst_slack "wrapper buffer" [find_timing_paths -path_delay min -to [get_ports X]]]
print_figure buffer_min_ns $slack
