# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It loads the regenerating node of the NOR latch's Q side (xb) alone with a
# long met2 run from its mcon (x mcon_x of the drawing's geometry, on level
# y2; a via1 drawn at its full size, so the cut reaches the GDS) round the
# cell, 0.165 um inside its box:
# the layout stays DRC and LVS clean, the extracted balance skew must fail the
# skew_extracted row. checks/faults.tcl appends it to a copy of the drawing
# script; a test runs the copy's flow.

proc fault::cell {S cell geo} {
    set y [dict get $geo y2]
    set xm [dict get $geo mcon_x]
    set xe [expr {[dict get $geo xmax] - 0.165}]
    L::via1 $xm $y
    L::hwire metal2 [expr {$xm - 0.16}] $xe $y 0.3
    L::vwire metal2 [expr {$xe - 0.15}] 0.6 $y 0.3
    L::hwire metal2 [expr {-$xe}] $xe 0.75 0.3
    L::vwire metal2 [expr {0.15 - $xe}] 0.6 [expr {[dict get $geo ymax] - 0.6}] 0.3
    L::hwire metal2 [expr {-$xe}] $xe [expr {[dict get $geo ymax] - 0.75}] 0.3
}
