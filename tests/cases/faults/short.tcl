# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It shorts two nets with metal that reaches the GDS (cuts drawn at their full
# size): on a cell, a met2 bar on level y1 with a via1 at each end from the Q
# output riser to the QN riser (at -riser_x and riser_x of the drawing's
# geometry); on the bank, a met3 bridge between two neighbouring tracks
# of different nets. DRC stays clean; LVS on the GDS read back must fail.
# checks/faults.tcl appends it to a copy of the drawing script; a test runs the
# copy's flow.

proc fault::cell {S cell geo} {
    set x [dict get $geo riser_x]
    set y [dict get $geo y1]
    L::via1 $x $y
    L::via1 [expr {-$x}] $y
    L::hwire metal2 [expr {-$x}] $x $y 0.26
}

proc fault::bank {plan} {
    # two met3 tracks of different nets that share an x range, one above the other
    set tr {}
    foreach s [dict get $plan shapes] {
        lassign $s l x0 y0 x1 y1
        if {$l eq "met3" && $x1 - $x0 > 3.0} { lappend tr [list $x0 $y0 $x1 $y1] }
    }
    foreach a $tr {
        foreach b $tr {
            lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
            if {$by0 > $ay1 && $by0 - $ay1 < 0.5 && min($ax1, $bx1) - max($ax0, $bx0) > 2.0} {
                set x [expr {max($ax0, $bx0) + 1.0}]
                L::rect metal3 [expr {$x - 0.2}] [expr {$ay1 - 0.1}] [expr {$x + 0.2}] [expr {$by0 + 0.1}]
                return
            }
        }
    }
    error "planted short: no two neighbouring tracks in the plan"
}
