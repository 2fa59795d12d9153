# Cell layouts: the results of `make layout` (Magic and KLayout DRC,
# netgen LVS, guard ring, Q/QN mirror symmetry and capacitance, area, extracted
# balance skew), and every check seen to fail on a planted fault drawn on a
# copy of the NOR cell (and a mis-sized device in each topology) in build/faults.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root layout layout.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set cells [dict keys [dict get $S cells]]
set rdir [ng::build_dir results layout]

foreach c $cells {
    set f [file join $rdir $c.tcl]
    set r [slurp $f]
    test layout_${c}_drc {
        if {$r eq ""} { return "no layout results $f (make layout)" }
        puts "  $c: area [format %.2f [dict get $r area]] um^2, Magic DRC [dict get $r magic_drc], KLayout DRC [dict get $r klayout_drc]"
        if {[dict get $r magic_drc] != 0} { return "Magic full DRC: [dict get $r magic_drc] errors" }
        if {[dict get $r klayout_drc] != 0} { return "KLayout DRC: [dict get $r klayout_drc] errors ([dict get $r klayout_categories])" }
    }
    test layout_${c}_lvs {
        if {$r eq ""} { return "no layout results" }
        if {![dict get $r lvs]} { return [dict get $r lvs_message] }
    }
    # the area is KLayout's box of the GDS; Magic's box of the drawn cell, grown
    # by the 0.125 um implant enclosure of the taps at the cell's edge
    # (psd.5a/nsd.5a), must give the same box to a grid step
    test layout_${c}_area_cross_check {
        if {$r eq ""} { return "no layout results" }
        lassign [dict get $r bbox] mx0 my0 mx1 my1
        lassign [dict get $r klayout_bbox] kx0 ky0 kx1 ky1
        set e 0.125
        set grown [list [expr {$mx0 - $e}] [expr {$my0 - $e}] [expr {$mx1 + $e}] [expr {$my1 + $e}]]
        puts [format "  %s: KLayout box %s um (%.2f um^2), Magic box %s grown by %.3f um" $c [dict get $r klayout_bbox] \
            [dict get $r area] [lmap v [dict get $r bbox] { format %.3f $v }] $e]
        foreach a $grown b [dict get $r klayout_bbox] {
            if {abs($a - $b) > 0.0051} { return "Magic's box grown by $e um is [lmap v $grown {format %.3f $v}], KLayout's [dict get $r klayout_bbox]" }
        }
        set ak [expr {($kx1 - $kx0) * ($ky1 - $ky0)}]
        if {abs($ak - [dict get $r area]) > 1e-6} { return "the area [dict get $r area] is not KLayout's box ($ak um^2)" }
    }
    # the extracted cell re-simulated at the CI corners
    test layout_${c}_extracted {
        if {$r eq ""} { return "no layout results" }
        set xs [dict get $r extracted_skew]
        set want [spec::corner_list $S ci]
        puts "  $c extracted balance: [join [lmap {ct v} $xs {format "%s %.1f fs" [join $ct /] [expr {$v * 1e15}]}] {, }]"
        foreach ct $want {
            if {![dict exists $xs $ct] || ![string is double -strict [dict get $xs $ct]]} { return "no extracted balance at [join $ct /]" }
        }
    }
    test layout_${c}_structure {
        if {$r eq ""} { return "no layout results" }
        foreach k {ring mirror caps} {
            puts "  $c $k: [dict get $r ${k}_message]"
            if {![dict get $r $k]} { return [dict get $r ${k}_message] }
        }
    }
}

# Planted faults on the NOR cell (each drawn on a copy in build/faults).
proc faulted {cell name {vars {}}} {
    set tag [join [concat $name [lmap {k v} $vars { string cat $k $v }]] _]
    set dir [file join [faults::dir] layout_$tag $cell]
    set r [lay::build $cell $dir [faults::layout_fault $name $vars]]
    list $dir $r
}
set sub [dict get $S cells nor subckt]
proc lvs_of {cell dir} {
    set s [dict get $::S cells $cell subckt]
    set sch [lvs::schematic $::S $cell [file join $dir $s.sch.spice]]
    lassign [lvs::run [file join $dir $s.lvs.spice] $s $sch $s $dir] ok rep msg
    list $ok $rep $msg
}

# DRC gate: a cut (mcon) spacing one grid step (5 nm) under the 0.19 um rule
# fails in each tool, naming the rule (Magic mcon.2, KLayout ct.2); exactly at
# the rule both pass.
lassign [faulted nor cut_spacing {gap 0.185}] under_dir under_r
lassign [faulted nor cut_spacing {gap 0.19}] at_dir at_r
set under_k [lay::klayout_drc $under_dir $sub]
set at_k [lay::klayout_drc $at_dir $sub]
test gate_drc_magic_cut_spacing_fails {
    set t [slurp [file join $under_dir drc.txt]]
    puts "  mcon 0.185 um apart: Magic: [string map {\n "; "} [string trim $t]]"
    if {[dict get $under_r drc] == 0} { return "Magic DRC missed the cut spacing" }
    if {![string match "*mcon.2*" $t]} { return "Magic DRC did not name mcon.2: $t" }
}
test gate_drc_klayout_cut_spacing_fails {
    lassign $under_k nk rep cats
    puts "  mcon 0.185 um apart: KLayout: $nk error(s) ($cats)"
    if {$nk == 0} { return "KLayout DRC missed the cut spacing" }
    if {[lsearch -glob $cats {ct.2*}] < 0} { return "KLayout DRC did not name ct.2: $cats" }
}
test gate_drc_cut_spacing_at_rule_passes {
    lassign $at_k nk rep cats
    puts "  mcon 0.19 um apart: Magic [dict get $at_r drc] error(s), KLayout $nk ($cats)"
    if {[dict get $at_r drc] != 0 || $nk != 0} { return "the spacing at the rule did not pass: Magic [dict get $at_r drc], KLayout $nk ($cats)" }
}

# LVS gate: Q shorted to QN and an opened output net fail; one device drawn
# wider than the netlist by just over netgen's 1 % width tolerance fails with a
# property error naming it, and one just inside the tolerance passes.
foreach {name expect} {short_q_qn "Q shorted to QN" open_q "an opened output net"} {
    test gate_lvs_${name}_fails {
        lassign [faulted nor $name] dir r
        lassign [lvs_of nor $dir] ok rep msg
        puts "  $expect: LVS says: $msg"
        if {$ok} { return "LVS passed $expect" }
    }
}
set wp [spec::value $S cells nor sizes wp]
foreach {name dw want} {wider_past_tolerance_fails 0.02 0 wider_inside_tolerance_passes 0.01 1} {
    test gate_lvs_$name {
        set w [format %.3f [expr {$wp + $dw}]]
        lassign [faulted nor missize_p [list fault_w $w]] dir r
        lassign [lvs_of nor $dir] ok rep msg
        set t [slurp $rep]
        set prop [regexp {Property errors were found|with property errors|had property errors} $t]
        set lines [regexp -all -inline -line {^\s*w circuit1.*$} $t]
        puts [format "  feedback PMOS %s um drawn for %s um (%+.2f %%): LVS says: %s %s" $w $wp \
            [expr {100.0 * $dw / $wp}] $msg [string trim [lindex $lines 0]]]
        if {$want} {
            if {!$ok} { return "a device within the tolerance failed: $msg" }
        } else {
            if {$ok} { return "LVS passed a device wider than the tolerance" }
            if {!$prop} { return "no property error reported" }
            if {![llength $lines]} { return "the report names no width" }
        }
    }
}
foreach c $cells {
    test fault_missize_${c}_property_error {
        set w [format %.3f [expr {round(0.97 * [spec::value $S cells $c sizes wn] / 0.005) * 0.005}]]
        lassign [faulted $c missize [list fault_w $w]] dir r
        lassign [lvs_of $c $dir] ok rep msg
        set t [slurp $rep]
        puts "  $c with its feedback/latch NMOS drawn 3 % narrower ($w um): LVS says: $msg"
        if {$ok} { return "LVS passed a mis-sized device" }
        if {![regexp {Property errors were found|with property errors|had property errors} $t]} { return "no property error reported" }
    }
}
test fault_ring_gap_caught {
    lassign [faulted nor ring_gap] dir r
    lassign [layck::ring $dir $sub] ok msg
    puts "  $msg"
    if {$ok} { return "an open ring passed" }
}
test fault_q_stub_breaks_mirror {
    lassign [faulted nor q_stub] dir r
    lassign [layck::mirror $dir] ok msg
    puts "  $msg"
    if {$ok} { return "an asymmetric Q passed" }
}
test fault_load_on_q_side_fails_extracted_skew {
    lassign [faulted nor load_q_side] dir r
    set X [dict remove $S _file]
    dict set X cells nor file [file join $dir $sub.pex.spice]
    dict set X cells nor subckt ${sub}_flat
    set d [bal::search_deck $X nor [ng::build_dir tests layout] xskew]
    set p [lindex [bal::balance_points $X nor [ng::run $d {lo hi lo_out hi_out unres undec}]] 0]
    set f [file join [ng::build_dir results ci] nor_tt_27.tcl]
    if {![file readable $f]} { return "no schematic characterization $f" }
    set fh [open $f]; set ch [read $fh]; close $fh
    set lim [dict get $S limits skew_extracted limit]
    set ratio [expr {[dict get $p time] / [dict get $ch Sigma]}]
    puts [format "  extra met2 on xb: extracted balance %.3f ps = %.2f Sigma (limit %.2f): %s" \
        [expr {[dict get $p time] * 1e12}] $ratio $lim [dict get $p why]]
    if {[dict get $p ok] && abs($ratio) <= $lim} { return "the extracted skew limit passed a loaded Q side" }
}
done
