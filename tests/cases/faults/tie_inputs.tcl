# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It ties the two drive inputs together (S to R of a latch, INA to INB of the
# StrongARM), DRC-clean: with a li1 line between their pads (at -in_x and in_x
# of the drawing's geometry, on level y3) where nothing lies between them on
# li1 (the latches), else, where the geometry gives in_via_x (the StrongARM,
# whose CLK line runs between its input pads on li1), with an mcon and a via1
# on each pad at -in_via_x and in_via_x and a met2 line between them: LVS must
# fail. checks/faults.tcl appends it to a copy of the drawing script; a test
# runs the copy's flow.

proc fault::cell {S cell geo} {
    set y [dict get $geo y3]
    if {[dict exists $geo in_via_x]} {
        set x [dict get $geo in_via_x]
        foreach s {-1 1} {
            L::mcon [expr {$s * $x}] $y
            L::via1 [expr {$s * $x}] $y
        }
        L::hwire metal2 [expr {-$x}] $x $y 0.26
        puts "planted: the input pads tied in met2 between x = [format %.3f [expr {-$x}]] and [format %.3f $x] um"
    } else {
        set x [dict get $geo in_x]
        L::rect li1 [expr {-$x}] [expr {$y - 0.085}] $x [expr {$y + 0.085}]
        puts "planted: the input pads tied in li1 between x = [format %.3f [expr {-$x}]] and [format %.3f $x] um"
    }
}
