# Cell layouts (issue 6): the results of `make layout` (Magic and KLayout DRC,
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
    test layout_${c}_structure {
        if {$r eq ""} { return "no layout results" }
        foreach k {ring mirror caps} {
            puts "  $c $k: [dict get $r ${k}_message]"
            if {![dict get $r $k]} { return [dict get $r ${k}_message] }
        }
    }
}

# Planted faults on the NOR cell (each drawn on a copy in build/faults).
proc faulted {cell name} {
    set dir [file join [faults::dir] layout_$name $cell]
    set r [lay::build $cell $dir [faults::layout_fault $name]]
    list $dir $r
}
set sub [dict get $S cells nor subckt]

test fault_cut_spacing_caught_by_both_drcs {
    lassign [faulted nor cut_spacing] dir r
    lassign [lay::klayout_drc $dir $sub] nk rep cats
    puts "  Magic DRC [dict get $r drc], KLayout DRC $nk ($cats)"
    if {[dict get $r drc] == 0} { return "Magic DRC missed the cut spacing" }
    if {$nk == 0} { return "KLayout DRC missed the cut spacing" }
}
foreach {name expect} {short_q_qn "Q shorted to QN" open_q "an opened output net"} {
    test fault_${name}_caught_by_lvs {
        lassign [faulted nor $name] dir r
        set sch [lvs::schematic $S nor [file join $dir $sub.sch.spice]]
        lassign [lvs::run [file join $dir $sub.lvs.spice] $sub $sch $sub $dir] ok rep msg
        puts "  $expect: LVS says: $msg"
        if {$ok} { return "LVS passed $expect" }
    }
}
foreach c $cells {
    test fault_missize_${c}_property_error {
        lassign [faulted $c missize] dir r
        set s [dict get $S cells $c subckt]
        set sch [lvs::schematic $S $c [file join $dir $s.sch.spice]]
        lassign [lvs::run [file join $dir $s.lvs.spice] $s $sch $s $dir] ok rep msg
        set fh [open $rep]; set t [read $fh]; close $fh
        puts "  $c with a mis-sized NMOS: LVS says: $msg"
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
