# Repair after the clock tree

# Take out the tree builder's buffers
# The RTL builds the tree from one level of clock gaters on the port, each
# with a buffer to its four flops. The tree builder puts clkbuf_16 in
# front of every gater and flop group and dummy loads beside them, which
# adds latency at ss and moves every check on UP by as much. remove_buffers
# with no instances removes every buffer, so it is only called with some.
set tree_buffers [get_cells -quiet clkbuf_*]
if {[llength $tree_buffers] > 0} {
  remove_buffers {*}$tree_buffers
}
foreach load [get_cells -quiet clkload*] {
  delete_instance $load
}
set group_buffers [get_cells -quiet group*clock_buffer]
if {[llength $group_buffers] != 8} {
  error "post_cts.tcl: [llength $group_buffers] group clock buffers left, not 8"
}

# Legalise without repair
# The RTL sizes every cell, UP's hold included, and the setup repairs work
# toward the 1.0 ns period, which ss cannot reach: their resizing and
# rebuffering would lengthen the paths at the loop's real period. Sign-off
# timing judges the layout as placed.
detailed_placement
check_placement -verbose
