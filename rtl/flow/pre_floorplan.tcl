# Keep the hand-placed cells

# Mark every cell of the synthesised netlist
# The RTL sizes each cell for the loop's period. The setup repairs work
# toward the 1.0 ns period, which ss cannot reach, and their resizing and
# rebuffering lengthen the paths at the loop's period, so no cell of the RTL
# may be resized, swapped or removed. Buffers may still be added on nets for
# slew and hold.
set cells [get_cells *]
if {[llength $cells] == 0} {
  error "pre_floorplan.tcl: no cells to keep"
}
set_dont_touch $cells
puts "pre_floorplan: [llength $cells] cells kept as placed by the RTL"
