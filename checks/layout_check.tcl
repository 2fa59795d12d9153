# checks/layout_check.tcl -- structural checks of a cell layout.
#
#   layck::ring dir sub      the p-tap guard ring is present and closed: every
#                            point of a loop along the ring's centre line lies on
#                            p-tap (psubdiff or its contacts) of the top cell
#                            (dir/sub.mag: the top cell as read back from its GDS),
#                            and every shape but the p-well lies inside it
#   layck::mirror dir        Q and QN: their geometry (every layer of the net,
#                            from Magic's net selection on the GDS read back,
#                            dir/net_Q.mag and net_QN.mag) mirrored about x = 0
#                            matches within one grid step (5 nm)
#   layck::caps pex          total extracted capacitance on Q and on QN agree
#                            within `cap_tol` (relative)
#
# Each returns {ok message}. Magic's .mag units here are 5 nm.

namespace eval layck {
    variable unit 0.005
    variable grid 1
    variable ring_width 0.29
    variable cap_tol 0.02
}

# Rectangles per layer of a .mag file's own paint (not Magic's DRC error
# markers, which a cell saved after a DRC check carries): dict layer -> list
# of {x0 y0 x1 y1}.
proc layck::rects {mag} {
    if {![file readable $mag]} { return -code error "no layout $mag" }
    set fh [open $mag]; set t [read $fh]; close $fh
    set d [dict create]
    set layer ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$layer ni {checkpaint labels} && ![string match error_* $layer]} { dict lappend d $layer [list $a $b $c $e] }
        }
        if {[regexp {^use } $line]} { set layer "" }
    }
    return $d
}

proc layck::covered {rs x y} {
    foreach r $rs {
        lassign $r a b c e
        if {$x >= $a && $x <= $c && $y >= $b && $y <= $e} { return 1 }
    }
    return 0
}

proc layck::ring {dir sub} {
    variable unit; variable ring_width
    if {[catch {rects [file join $dir $sub.mag]} d]} { return [list 0 $d] }
    set rs {}
    foreach l {psubdiff psubdiffcont} { if {[dict exists $d $l]} { lappend rs {*}[dict get $d $l] } }
    if {![llength $rs]} { return [list 0 "no p-tap in the cell"] }
    # the ring's outer box is the extent of all p-tap
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach r $rs {
        lassign $r a b c e
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $e)}]
    }
    # every paint shape of the cell must lie inside that box; the p-well that
    # the GDS carries around the ring's taps (read back as pwell) reaches past
    # it by its enclosure, as wells may
    dict for {l shapes} $d {
        if {$l eq "pwell"} continue
        foreach r $shapes {
            lassign $r a b c e
            if {$a < $x0 || $b < $y0 || $c > $x1 || $e > $y1} {
                return [list 0 "$l at [lmap v $r {expr {$v * $unit}}] lies outside the guard ring"]
            }
        }
    }
    set h [expr {int(round($ring_width / $unit / 2))}]
    set cx0 [expr {$x0 + $h}]; set cx1 [expr {$x1 - $h}]
    set cy0 [expr {$y0 + $h}]; set cy1 [expr {$y1 - $h}]
    set gaps {}
    for {set x $cx0} {$x <= $cx1} {incr x 2} {
        foreach y [list $cy0 $cy1] { if {![covered $rs $x $y]} { lappend gaps [list $x $y] } }
    }
    for {set y $cy0} {$y <= $cy1} {incr y 2} {
        foreach x [list $cx0 $cx1] { if {![covered $rs $x $y]} { lappend gaps [list $x $y] } }
    }
    if {[llength $gaps]} {
        lassign [lindex $gaps 0] gx gy
        return [list 0 [format "guard ring open at (%.3f, %.3f) um (%d points of its centre line not on p-tap)" \
            [expr {$gx * $unit}] [expr {$gy * $unit}] [llength $gaps]]]
    }
    list 1 [format "closed p-tap ring, %.2f x %.2f um" [expr {($x1 - $x0) * $unit}] [expr {($y1 - $y0) * $unit}]]
}

proc layck::mirror {dir} {
    variable grid; variable unit
    if {[catch {rects [file join $dir net_Q.mag]} q] || [catch {rects [file join $dir net_QN.mag]} qn]} {
        return [list 0 "no geometry of Q or QN in $dir"]
    }
    if {![dict size $q] || ![dict size $qn]} { return [list 0 "no geometry for Q or QN"] }
    set bad {}
    foreach l [lsort -unique [concat [dict keys $q] [dict keys $qn]]] {
        set a [expr {[dict exists $q $l] ? [dict get $q $l] : {}}]
        set b [expr {[dict exists $qn $l] ? [dict get $qn $l] : {}}]
        # mirror Q about x = 0
        set m [lsort [lmap r $a { lassign $r x0 y0 x1 y1; list [expr {-$x1}] $y0 [expr {-$x0}] $y1 }]]
        set b [lsort $b]
        if {[llength $m] != [llength $b]} { lappend bad "$l: [llength $a] shapes on Q, [llength $b] on QN"; continue }
        foreach r $m s $b {
            foreach u $r v $s {
                if {abs($u - $v) > $grid} { lappend bad "$l: Q mirrored [lmap x $r {expr {$x * $unit}}] vs QN [lmap x $s {expr {$x * $unit}}]"; break }
            }
        }
    }
    if {[llength $bad]} { return [list 0 "Q and QN not mirror images: [lindex $bad 0]"] }
    set n 0; dict for {l rs} $q { incr n [llength $rs] }
    list 1 "Q and QN mirror images ($n shapes on [dict size $q] layers, within one 5 nm grid step)"
}

# Total capacitance of a net in a Magic R+C netlist: every C element with a
# terminal on the net or on one of its resistor-network nodes (net.n*, net.t*).
proc layck::net_cap {pex net} {
    set fh [open $pex]; set t [read $fh]; close $fh
    set c 0.0
    foreach line [split $t \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set on 0
        foreach n [list $a $b] {
            if {$n eq $net || [string match $net.* $n]} { set on 1 }
        }
        if {!$on} continue
        if {[regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $v -> num suf]} {
            set mul [dict get {"" 1 f 1e-15 p 1e-12 a 1e-18 n 1e-9} [string tolower $suf]]
            set c [expr {$c + $num * $mul}]
        }
    }
    return $c
}

proc layck::caps {pex} {
    variable cap_tol
    if {![file readable $pex]} { return [list 0 "no extracted netlist $pex"] }
    set cq [net_cap $pex Q]
    set cqn [net_cap $pex QN]
    if {$cq <= 0 || $cqn <= 0} { return [list 0 "no capacitance extracted on Q or QN"] }
    set rel [expr {abs($cq - $cqn) / (($cq + $cqn) / 2)}]
    list [expr {$rel <= $cap_tol}] [format "C(Q) %.3f fF, C(QN) %.3f fF, difference %.2f %% (tolerance %.0f %%)" \
        [expr {$cq * 1e15}] [expr {$cqn * 1e15}] [expr {$rel * 100}] [expr {$cap_tol * 100}]]
}
