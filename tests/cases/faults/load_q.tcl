# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It loads the regenerating node of the NOR latch's Q side (xb) alone with a
# long met2 run (a via1 drawn at its full size, so the cut reaches the GDS):
# the layout stays DRC and LVS clean, the extracted balance skew must fail the
# skew_extracted row. checks/faults.tcl appends it to a copy of the drawing
# script; a test runs the copy's flow.

proc fault::cell {S cell geo} {
    set y [dict get $geo y2]
    L::via1 0.66 $y
    L::hwire metal2 0.5 2.9 $y 0.3
    L::vwire metal2 2.75 0.6 $y 0.3
    L::hwire metal2 -2.9 2.9 0.75 0.3
    L::vwire metal2 -2.75 0.6 [expr {[dict get $geo ymax] - 0.6}] 0.3
    L::hwire metal2 -2.9 2.9 [expr {[dict get $geo ymax] - 0.75}] 0.3
}
