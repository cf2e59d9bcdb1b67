# Release the hand-placed cells for the tree builder

# Unmark every cell
# The tree builder reconnects the clock pins of the gaters, buffers and
# flops, which a kept cell refuses. No repair runs after this step
# (post_cts.tcl), so the cells keep their sizes.
unset_dont_touch [get_cells *]
