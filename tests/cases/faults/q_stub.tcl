# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It adds a 0.35 um met1 stub to the right half's output riser only (at x
# riser_x of the drawing's geometry, on level y1), so the
# cell's two outputs are no longer mirror images: the structure gate's mirror
# check must fail. checks/faults.tcl appends it to a copy of the drawing
# script; a test runs the copy's flow.

proc fault::cell {S cell geo} {
    set x [dict get $geo riser_x]
    set y [dict get $geo y1]
    L::rect metal1 $x [expr {$y - 0.115}] [expr {$x + 0.35}] [expr {$y + 0.115}]
}
