# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It redraws the devices of one diffusion run of the cell (resize_common.tcl) in
# the layout only, the netlist unchanged, at W one 5 nm grid step inside
# netgen's 1 % tolerance (1.31 um for 1.30 um in the NOR latch, 0.845 for 0.84
# in the NAND latch), the control beside w_past.tcl: DRC and LVS must both
# pass. For a W under 0.505 um (the StrongARM's 0.42) no grid step lies inside
# 1 %, and resize_common.tcl stops the drawing with an error instead.
# On the bank, the bank's cell carries the damage. checks/faults.tcl appends
# it to a copy of the drawing script; a test runs the copy's flow.

source [file join $::fault::dir resize_common.tcl]

proc fault::cell {S cell geo} { fault::resize $S $cell $geo w inside }
