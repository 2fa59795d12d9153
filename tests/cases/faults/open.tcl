# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It opens a net: on a cell, the met1 output riser of the right half (Q in the
# NOR latch, QN in the NAND latch and the StrongARM; the drawing's geometry
# gives its x, riser_x) cut between its NMOS and PMOS drains, just above the
# level y2; on the bank, the longest met3 track cut between two of its
# via2 stubs. DRC stays clean; LVS on the GDS read back must fail.
# checks/faults.tcl appends it to a copy of the drawing script; a test runs the
# copy's flow.

proc fault::cell {S cell geo} {
    set x [dict get $geo riser_x]
    set y [dict get $geo y2]
    L::box [expr {$x - 0.2}] [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    magic::erase metal1
}

proc fault::bank {plan} {
    set best {}
    foreach s [dict get $plan shapes] {
        lassign $s l x0 y0 x1 y1
        if {$l eq "met3" && ($best eq "" || $x1 - $x0 > [lindex $best 2] - [lindex $best 0])} { set best [list $x0 $y0 $x1 $y1] }
    }
    lassign $best x0 y0 x1 y1
    # the via2 stubs on it, and the widest gap between two of them
    set xs {}
    foreach s [dict get $plan shapes] {
        lassign $s l a b c d
        if {$l eq "via2" && $b >= $y0 - 0.1 && $d <= $y1 + 0.1 && $a >= $x0 && $c <= $x1} { lappend xs [expr {($a + $c) / 2.0}] }
    }
    set xs [lsort -real $xs]
    if {[llength $xs] < 2} { error "planted open: the longest track has fewer than two stubs" }
    set gap 0; set xm 0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > $gap} { set gap [expr {$b - $a}]; set xm [expr {($a + $b) / 2.0}] }
    }
    L::box [expr {$xm - 0.3}] [expr {$y0 - 0.05}] [expr {$xm + 0.3}] [expr {$y1 + 0.05}]
    magic::erase metal3
}
