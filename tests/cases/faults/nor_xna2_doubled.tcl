# DELIBERATE TEST BUG -- a planted fault for rastab's cell checks, never part of the product.
# It doubles the width of one pull-down of the NOR latch in the copy of its
# netlist: XNA2, the feedback pull-down of the Q half (W = 2*nor_wn; its
# diffusion area and perimeter left as they were). The cell is no longer
# symmetric, so its mismatch-free balance skew moves far past 10 fs: the
# nominal balance check must fail it. checks/faults.tcl edits the copy of the
# netlist; a test runs the copy's check.

set fault::edit {cells/nor_latch/nor_latch.spice {(?n)^(XNA2 .* W=)\{nor_wn\}} {\1{2*nor_wn}}}
