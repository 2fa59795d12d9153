# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It redraws one PMOS of the cell (resize_common.tcl) in the layout only, the
# netlist unchanged, at L one 5 nm grid step past netgen's 1 % tolerance
# (0.155 um for 0.15 um, the smallest step there is): LVS must fail with a
# property error, DRC stays clean. On the bank, the bank's cell carries the
# damage. checks/faults.tcl appends it to a copy of the drawing script; a test
# runs the copy's flow.

source [file join $::fault::dir resize_common.tcl]

proc fault::cell {S cell geo} { fault::resize $S $cell $geo l past }
