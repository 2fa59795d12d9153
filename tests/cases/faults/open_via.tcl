# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It removes one contact: the mcon that joins the right half's regenerating
# node (xb) on li1 (the gates it drives) to its met1 (the drains), at x mcon_x
# of the drawing's geometry on level y2, leaving both metals in place, so the GDS has no cut there: LVS must fail (DRC stays
# clean). checks/faults.tcl appends it to a copy of the drawing script; a test
# runs the copy's flow.

proc fault::cell {S cell geo} {
    set x [dict get $geo mcon_x]
    set y [dict get $geo y2]
    L::box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    magic::erase mcon
    L::rect li1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    L::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
}
