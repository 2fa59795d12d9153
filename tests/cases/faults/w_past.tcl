# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It redraws the devices of one diffusion run of the cell (resize_common.tcl) in
# the layout only, the netlist unchanged, at W one 5 nm grid step past
# netgen's 1 % tolerance (1.315 um for 1.30 um in the NOR latch, 0.85 for 0.84
# in the NAND latch, 0.425 for 0.42 in the StrongARM): LVS must fail with a
# property error, DRC stays clean. On the
# bank, the bank's cell carries the damage. checks/faults.tcl appends it to a
# copy of the drawing script; a test runs the copy's flow.

source [file join $::fault::dir resize_common.tcl]

proc fault::cell {S cell geo} { fault::resize $S $cell $geo w past }
