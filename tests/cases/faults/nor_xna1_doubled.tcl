# DELIBERATE TEST BUG -- a planted fault for rastab's characterization and spec check, never part of the product.
# It doubles the width of one pull-down of the NOR latch in the copy of its
# netlist: XNA1, the R input's pull-down of the Q half (W = 2*nor_wn; its
# diffusion area and perimeter left as they were). The cell is no longer
# symmetric: its balance skew moves by about two Monte Carlo Sigma, so the
# spec check of the copy's CI characterization must fail the skew_mean and
# entropy rows at tt/27 C. checks/faults.tcl edits the copy of the netlist; a
# test runs the copy's characterization, entropy model and spec check.

set fault::edit {cells/nor_latch/nor_latch.spice {(?n)^(XNA1 .* W=)\{nor_wn\}} {\1{2*nor_wn}}}
