# The bank laid out whole: the results of `make bank` (Magic and
# KLayout DRC, netgen LVS with the entropy cells compared device by device, the
# cells' balance skew inside the extracted array, the extracted bank's bench),
# and the DRC and LVS seen to fail on faults planted on a copy of the bank in
# build/faults (drawn again without extraction).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root bank bank_build.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set top [dict get $S bank topology]
set n [spec::value $S bank N]
set name [bank::name $top $n]
set f [file join [ng::build_dir results bank_layout] $top.tcl]
set r [slurp $f]

test bank_drc_both_tools {
    if {$r eq ""} { return "no bank layout results $f (make bank)" }
    puts [format "  %s: %.1f x %.1f um, Magic DRC %d, KLayout DRC %d" $name [dict get $r width] [dict get $r height] \
        [dict get $r magic_drc] [dict get $r klayout_drc]]
    if {[dict get $r magic_drc] != 0} { return "Magic full DRC: [dict get $r magic_drc] errors" }
    if {[dict get $r klayout_drc] != 0} { return "KLayout DRC: [dict get $r klayout_drc] errors ([dict get $r klayout_categories])" }
}
test bank_lvs_transistor_level_cells {
    if {$r eq ""} { return "no bank layout results" }
    if {![dict get $r lvs]} { return [dict get $r lvs_message] }
    # the entropy cell must have been compared as a circuit of devices, not a box
    set rep [slurp [file join [ng::build_dir bank_layout] lvs.report]]
    set sub [dict get $S cells $top subckt]
    if {![regexp "Circuit 1: $sub" $rep]} { return "netgen did not compare $sub as a circuit" }
    if {[regexp -nocase "$sub\[^\\n\]*black box" $rep]} { return "$sub was treated as a black box" }
}
test bank_array_cells_measured {
    if {$r eq ""} { return "no bank layout results" }
    dict for {k d} [dict get $r array_skew] {
        lassign [dict get $r array_loads $k] cq cqn
        puts [format "  cell %d: Q %.2f fF, QN %.2f fF: %s" $k [expr {$cq * 1e15}] [expr {$cqn * 1e15}] \
            [join [lmap {ct t} $d { format "%s %.1f fs" [join $ct /] [expr {$t * 1e15}] }] ", "]]
    }
    if {[dict size [dict get $r array_skew]] < 3} { return "fewer than three cells (edges and centre) measured" }
}

# The bank bench measures each block's current on a netlist whose cells and
# clock tree have supply pins of their own (bank::netlist split). That netlist
# must be the bank LVS checks, device for device: with VPC and VPK read as
# VPWR the two agree line by line. Returns "" or the first difference.
proc split_differs {plain split} {
    set a [split [string map {" VPC VPK" ""} $plain] \n]
    set b [split [regsub -all {\m(VPC|VPK)\M} [string map {" VPC VPK" ""} $split] VPWR] \n]
    if {[llength $a] != [llength $b]} { return "[llength $a] lines against [llength $b]" }
    foreach x $a y $b { if {$x ne $y} { return "'$x' against '$y'" } }
    return ""
}
test bench_bank_is_the_lvs_bank {
    set plain [bank::netlist $S $top $n]
    set split [bank::netlist $S $top $n 1]
    if {![regexp {\mVPC\M} $split] || ![regexp {\mVPK\M} $split]} { return "the split netlist has no VPC or VPK supply" }
    set d [split_differs $plain $split]
    if {$d ne ""} { return "the bench's bank differs from the LVS bank: $d" }
}
test split_check_catches_a_changed_device {
    # planted: the first XOR of the tree drawn as an xor2_2 in the split netlist
    set split [regsub {(\nXx0 [^\n]*)xor2_1} [bank::netlist $S $top $n 1] {\1xor2_2}]
    set d [split_differs [bank::netlist $S $top $n] $split]
    puts "  | planted: xor2_1 drawn as xor2_2 in the bench's bank: $d"
    if {$d eq ""} { return "a changed device went unseen" }
}

# Faults on a copy of the bank, drawn again (no extraction).
proc bank_fault {tag text} {
    global S top n
    set dir [file join [faults::dir] bank_$tag]
    file mkdir $dir
    set ff [faults::write [file join [faults::dir] bank_$tag.tcl] $text]
    set fr [bbuild::draw $S $top $n $dir $ff 0]
    list $dir $fr
}
# Two tracks of different nets that share an x range, and a point in it.
proc two_tracks {plan} {
    set tr {}
    foreach s [dict get $plan shapes] {
        lassign $s l x0 y0 x1 y1
        if {$l eq "met3" && $x1 - $x0 > 3.0} { lappend tr [list $x0 $y0 $x1 $y1] }
    }
    foreach a $tr {
        foreach b $tr {
            lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
            if {$by0 > $ay1 && $by0 - $ay1 < 0.5 && min($ax1, $bx1) - max($ax0, $bx0) > 2.0} {
                return [list [expr {max($ax0, $bx0) + 1.0}] $ay1 $by0]
            }
        }
    }
    error "no two neighbouring tracks found"
}
set plan [slurp [file join [ng::build_dir bank_layout] plan.tcl]]

test fault_bank_tracks_shorted_caught_by_lvs {
    if {$plan eq ""} { return "no bank plan (make bank)" }
    lassign [two_tracks $plan] x ya yb
    lassign [bank_fault short [format "L::rect metal3 %.3f %.3f %.3f %.3f\n" [expr {$x - 0.2}] [expr {$ya - 0.1}] [expr {$x + 0.2}] [expr {$yb + 0.1}]]] dir fr
    set c [bbuild::check $S $top $n $dir $fr]
    puts "  met3 bridge at x = [format %.2f $x] um: LVS says: [dict get $c lvs_message]"
    if {[dict get $c lvs]} { return "LVS passed two shorted nets" }
}
test fault_bank_cut_spacing_caught_by_both_drcs {
    if {$plan eq ""} { return "no bank plan (make bank)" }
    # a second via2 0.30 um beside the first one on the first long track
    set v [lsearch -inline -index 0 [dict get $plan shapes] via2]
    lassign $v - x0 y0 x1 y1
    lassign [bank_fault cut [format "L::rect via2 %.3f %.3f %.3f %.3f\n" [expr {$x0 + 0.3}] $y0 [expr {$x1 + 0.3}] $y1]] dir fr
    set c [bbuild::check $S $top $n $dir $fr]
    puts "  via2 pair 0.30 um apart: Magic DRC [dict get $c magic_drc], KLayout DRC [dict get $c klayout_drc] ([dict get $c klayout_categories])"
    if {[dict get $c magic_drc] == 0} { return "Magic DRC missed the cut spacing" }
    if {[dict get $c klayout_drc] == 0} { return "KLayout DRC missed the cut spacing" }
}
done
