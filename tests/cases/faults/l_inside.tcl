# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It redraws the b half's latch NMOS of the StrongARM (resize_common.tcl, the
# drawing's geometry key ngate) in the layout only, the netlist unchanged, at
# L one 5 nm grid step inside netgen's 1 % tolerance (1.005 um for the 1.0 um
# of ln, the largest step there is), the control beside l_past.tcl: DRC, LVS
# and the R+C extraction must all pass. It is the StrongARM's control of a size
# inside the tolerance, where w_inside.tcl cannot be drawn (1 % of its 0.42 um
# widths is under the grid step). checks/faults.tcl appends it to a copy of the
# drawing script; a test runs the copy's flow.

source [file join $::fault::dir resize_common.tcl]

proc fault::cell {S cell geo} { fault::resize $S $cell $geo l inside ngate }
