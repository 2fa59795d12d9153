# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It ties the two drive inputs together (S to R of a latch, INA to INB of the
# StrongARM) with a li1 line between their pads (DRC-clean): LVS must fail.
# checks/faults.tcl appends it to a copy of the drawing script; a test runs the
# copy's flow.

proc fault::cell {S cell geo} {
    set y [dict get $geo y3]
    L::rect li1 -0.66 [expr {$y - 0.085}] 0.66 [expr {$y + 0.085}]
}
