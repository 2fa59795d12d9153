# Cell layouts: the results of `make layout` (Magic DRC on the drawing and on the
# GDS read back, KLayout DRC, netgen LVS with the port order, guard ring, Q/QN
# mirror symmetry and capacitance, area, extracted balance skew); the fixed
# list of planted faults (tests/cases/faults/), each a patch applied to a copy
# of the source tree whose own flow runs on every cell; and each gate fed a
# missing, truncated or garbled input.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root layout layout.tcl]
source [file join $tl_root layout signoff.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set cells [dict keys [dict get $S cells]]
set rdir [ng::build_dir results layout]

foreach c $cells {
    set f [file join $rdir $c.tcl]
    set r [slurp $f]
    set lres($c) $r
    test layout_${c}_drc {
        if {$r eq ""} { return "no layout results $f (make layout)" }
        puts "  $c: area [format %.2f [dict get $r area]] um^2, Magic DRC [dict get $r magic_drc] on the drawing,\
            [dict get $r magic_drc_gds] on the GDS read back, KLayout DRC [dict get $r klayout_drc]"
        if {![lindex [dict get $r gates drc] 0]} { return [lindex [dict get $r gates drc] 1] }
        foreach k {magic_drc magic_drc_gds klayout_drc} { if {[dict get $r $k] != 0} { return "$k [dict get $r $k]" } }
    }
    test layout_${c}_lvs {
        if {$r eq ""} { return "no layout results" }
        puts "  $c: [dict get $r lvs_message]"
        if {![dict get $r lvs]} { return [dict get $r lvs_message] }
        # the netlist netgen compared was extracted from the GDS read back, with
        # the schematic's port order
        set d [ng::build_dir layout $c]
        set sub [dict get $S cells $c subckt]
        set lay [file join $d $sub.lvs.spice]
        if {![file exists [file join $d gds $sub.ext]]} { return "no extraction of the GDS read back in [file join $d gds]" }
        lassign [lvs::port_order $lay $sub [file join $d $sub.sch.spice] $sub] ok msg
        puts "  $c: $msg"
        if {!$ok} { return $msg }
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
    # the extracted cell re-simulated at its CI corners (layout/skew.tcl)
    test layout_${c}_extracted {
        if {$r eq ""} { return "no layout results" }
        foreach g {pex skew} { if {![lindex [dict get $r gates $g] 0]} { return "$g: [lindex [dict get $r gates $g] 1]" } }
        set xs [dict get $r extracted_skew]
        puts "  $c R+C netlist of the GDS: [dict get $r pex_message]; extracted balance:\
            [join [lmap {ct v} $xs {format "%s %.1f fs" [join $ct /] [expr {$v * 1e15}]}] {, }]"
        foreach ct [spec::cell_corners $S $c ci] {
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

# --- the fixed list of planted faults, on every cell ------------------------
# Each runs the copy's layout/layout.tcl on the cell (its verdict per gate),
# then its layout/signoff.tcl drc and lvs (the same verdicts as sign-off lines);
# the Q-side load also runs its layout/skew.tcl. The copy's build starts with
# this run's good results of the cell in it: the flow must remove them first.
# What each fault must do: faults::expect (checks/faults.tcl).
set top [dict get $S bank topology]
set runs {}
foreach fault {short open cut_spacing_under cut_spacing_at w_past w_inside l_past tie_q_vgnd tie_inputs open_via} {
    foreach c $cells { lappend runs [list $fault $c] }
}
# the control of an L inside netgen's tolerance (1.005 um for 1.0), on the
# StrongARM's latch NMOS only, the one gate length of any cell at 0.505 um or
# more: the latches' L of 0.15 um and the StrongARM's other lengths (0.15 and
# 0.5 um) have no 5 nm grid step inside 1 %, as its 0.42 um widths have none
foreach c $cells {
    if {[dict get $S cells $c kind] eq "sa"} { lappend runs [list l_inside $c] }
}
# on the bank's cell: the Q-side load (DRC and LVS pass, the extracted skew
# fails the skew_extracted row, judged below); the structure gate's guard-ring
# gap and stub on one output
foreach fault {load_q ring_gap q_stub} { lappend runs [list $fault $top] }

set cmds {}; set logs {}; set roots {}
foreach run $runs {
    lassign $run fault c
    set root [faults::tree ${fault}_$c]
    faults::apply $root [file join [faults::patch_dir] $fault.tcl] $S $c
    # this run's good results, which the copy's flow must not report
    file mkdir [file join $root build results layout]
    file copy -force [file join $rdir $c.tcl] [file join $root build results layout $c.tcl]
    set e [faults::env $root]
    set skew [expr {$fault eq "load_q" ? "$e tclsh layout/skew.tcl $c > ../skew.out 2>&1;" : ""}]
    lappend cmds "$e tclsh layout/layout.tcl $c > ../layout.out 2>&1; echo \$? > ../layout.status; $skew\
        for g in drc lvs; do $e tclsh layout/signoff.tcl \$g $c >> ../signoff.out 2>&1; done"
    lappend logs [file join $root run.log]
    lappend roots $root
}
ng::run_jobs $cmds $logs 0 "planted layout faults"

# The verdicts of one fault run: dict gate -> {PASS|FAIL reason}, from
# layout.tcl's line for the cell and the reason lines under it; the sign-off
# lines of drc and lvs must say the same. An error names what is missing (a
# run that stopped without a verdict).
proc verdicts {root c} {
    set out [faults::ran_to_verdict layout.tcl [file join $root layout.out] [file join $root layout.status]]
    if {![regexp -line "^$c +area (.*)$" $out -> line]} { error "layout.tcl printed no verdict line for $c" }
    set v [dict create]
    foreach g {draw drc lvs pex structure} {
        if {![regexp " $g (ok|FAIL)" $line -> k]} { error "layout.tcl printed no $g verdict for $c" }
        set why ""
        regexp -line "^      $g: (.*)\$" $out -> why
        dict set v $g [list [expr {$k eq "ok" ? "PASS" : "FAIL"}] $why]
    }
    set so [slurp [file join $root signoff.out]]
    foreach g {drc lvs} {
        if {![regexp -line "^$c +$g +(PASS|FAIL) " $so -> k]} { error "layout/signoff.tcl printed no $g verdict for $c" }
        if {$k ne [lindex [dict get $v $g] 0]} { error "layout/signoff.tcl says $g $k, layout.tcl [lindex [dict get $v $g] 0]" }
    }
    return $v
}

foreach run $runs root $roots {
    lassign $run fault c
    test fault_${fault}_$c {
        set v [verdicts $root $c]
        foreach line [regexp -all -inline -line {^planted: .*$} [slurp [file join $root build layout $c.magic.log]]] { puts "  $line" }
        set d [faults::judge $fault $v]
        if {$d ne ""} { return $d }
        if {$fault eq "load_q"} {
            # the row: |extracted skew| <= limit x Sigma of the schematic Monte Carlo
            set ch [slurp [file join [ng::build_dir results ci] ${c}_tt_27.tcl]]
            if {$ch eq ""} { return "no schematic characterization of $c at tt/27 C" }
            set lim [dict get $S limits skew_extracted limit]
            set sig [dict get $ch Sigma]
            set x [slurp [file join $root build results layout $c.tcl]]
            if {![dict exists $x gates skew]} { return "the copy's layout/skew.tcl gave no skew verdict: [slurp [file join $root skew.out]]" }
            if {[dict exists $x extracted_skew {tt 27}]} {
                set ratio [expr {abs([dict get $x extracted_skew {tt 27}]) / $sig}]
                set what [format "extracted balance %.3f ps" [expr {[dict get $x extracted_skew {tt 27}] * 1e12}]]
            } else {
                # the search found no balance within its window: |skew| beyond it
                set why [lindex [dict get $x gates skew] 1]
                if {![regexp {tt/27: balance outside the search window} $why]} { return "no extracted skew at tt/27 C: $why" }
                set win [bal::to_time $S $c [dict get [bal::defaults $S $c] bracket]]
                set ratio [expr {$win / $sig}]
                set what [format "extracted balance beyond the +-%.0f ps search window" [expr {$win * 1e12}]]
            }
            puts [format "  extra met2 on xb: %s, over %.2f Sigma (skew_extracted limit %.2f Sigma)" $what $ratio $lim]
            if {$ratio <= $lim} { return "the skew_extracted row passed a loaded Q side" }
        }
    }
}

# --- ports swapped in the schematic's .subckt line: LVS alone must fail ------
# The layout is this run's (DRC zero); the copy's schematic has the swap. The
# copy's checks/lvs.tcl compares it with the netlist of the GDS read back.
set swaps {swap_inputs swap_outputs swap_both}
set cmds {}; set logs {}; set sroots {}
foreach fault $swaps {
    foreach c $cells {
        set root [faults::tree ${fault}_$c]
        faults::apply $root [file join [faults::patch_dir] $fault.tcl] $S $c
        set lay [file join [ng::build_dir layout $c] [dict get $S cells $c subckt].lvs.spice]
        lappend cmds "[faults::env $root] tclsh checks/lvs.tcl $c $lay > ../lvs.out 2>&1; echo \$? > ../lvs.status"
        lappend logs [file join $root run.log]
        lappend sroots [list $fault $c $root]
    }
}
ng::run_jobs $cmds $logs 0 "port swaps"
foreach s $sroots {
    lassign $s fault c root
    test fault_${fault}_$c {
        if {$lres($c) eq ""} { return "no layout results of $c" }
        foreach k {magic_drc magic_drc_gds klayout_drc} { if {[dict get $lres($c) $k] != 0} { return "the layout is not DRC clean ($k)" } }
        set out [string trim [slurp [file join $root lvs.out]]]
        set st [string trim [slurp [file join $root lvs.status]]]
        puts "  DRC 0 (this run's layout); $out"
        if {$st ne "1"} { return "checks/lvs.tcl ended with status '$st' (1 expected): $out" }
        # netgen itself passes (it pairs pins by name); the port order fails
        if {![regexp {^LVS \S+: FAIL: port order differs} $out]} { return "LVS did not fail on the port order alone: $out" }
    }
}

# --- the planted W and L straddle the setup's tolerance ----------------------
test gate_missize_steps_straddle_the_setup_tolerance {
    set setup [slurp [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]]
    if {![regexp {lappend devices sky130_fd_pr__pfet_01v8\n.*?tolerance \{w ([0-9.]+)\} \{l ([0-9.]+)\}} $setup -> tw tl]} {
        return "no MOS tolerance found in the netgen setup"
    }
    set i [interp create]
    $i eval [faults::prelude]
    $i eval [slurp [file join [faults::patch_dir] resize_common.tcl]]
    set tol [$i eval {set ::fault::tol}]
    puts "  netgen setup: w $tw, l $tl; the planted faults' tolerance $tol"
    if {$tw != $tol || $tl != $tol} { interp delete $i; return "the setup's tolerance (w $tw, l $tl) is not the faults' ($tol)" }
    foreach c $cells {
        set latch [expr {[dict get $S cells $c kind] eq "latch"}]
        foreach {k v} [list w [spec::value $S cells $c sizes wp] l [spec::value $S cells $c sizes [expr {$latch ? "l" : "lp"}]]] {
            set past [$i eval [list fault::step $v past]]
            set in [$i eval [list fault::step $v inside]]
            puts [format "  %s %s %.3f um: past %.3f (%+.2f %%), inside %.3f (%+.2f %%)" $c $k $v $past \
                [expr {100 * ($past / $v - 1)}] $in [expr {100 * ($in / $v - 1)}]]
            if {$past / $v - 1 <= $tol || $past - $v > 0.0051 + $v * $tol} { interp delete $i; return "$c $k past step $past is not the first grid step past [expr {100 * $tol}] %" }
            if {$k eq "w" && ($in / $v - 1 >= $tol || $in <= $v)} { interp delete $i; return "$c $k inside step $in is not inside the tolerance" }
        }
    }
    interp delete $i
}

# --- each gate with its input removed, cut short or garbled -----------------
set gdir [ng::build_dir tests gates]
set nor_dir [ng::build_dir layout nor]
set nsub [dict get $S cells nor subckt]
proc cut {src dst {keep 0.5}} {
    set t [slurp $src]
    set fh [open $dst w]; puts -nonewline $fh [string range $t 0 [expr {int([string length $t] * $keep)}]]; close $fh
    return $dst
}
proc put {dst text} { set fh [open $dst w]; puts -nonewline $fh $text; close $fh; return $dst }

test gate_magic_drc_report_cut_or_missing_fails {
    set good [file join $nor_dir drc_gds.txt]
    lassign [lay::magic_drc_verdict $good] ok n why
    if {!$ok} { return "the good report fails: $why" }
    set t [slurp $good]
    foreach {what f} [list "closing line cut" [put [file join $gdir drc_cut.txt] [string map {"end of magic drc report" ""} $t]] \
                          "no count" [put [file join $gdir drc_nocount.txt] [regsub {errors: \d+} $t "errors: some"]] \
                          "missing" [file join $gdir drc_missing.txt]] {
        lassign [lay::magic_drc_verdict $f] ok n why
        puts "  Magic DRC report $what: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
        if {$ok} { return "a report with its $what passed" }
    }
}
test gate_klayout_report_cut_log_short_or_tool_failed_fails {
    set rep [file join $nor_dir klayout_drc.lyrdb]
    set log [file join $nor_dir klayout_drc.log]
    if {![lindex [lay::klayout_verdict $rep $log ""] 0]} { return "the good report fails" }
    set l [slurp $log]
    foreach {what args} [list "report cut in half" [list [cut $rep [file join $gdir k_cut.lyrdb]] $log ""] \
                             "report missing" [list [file join $gdir k_none.lyrdb] $log ""] \
                             "BEOL section missing from the log" [list $rep [put [file join $gdir k.log] [string map {"BEOL section" ""} $l]] ""] \
                             "run ending with status 1" [list $rep $log "exited with status 1"]] {
        lassign [lay::klayout_verdict {*}$args] ok n - - why
        puts "  KLayout $what: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
        if {$ok} { return "KLayout DRC with its $what passed" }
    }
    lassign [lay::klayout_drc $gdir nogds] ok n - - why
    puts "  KLayout on a missing GDS: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
    if {$ok} { return "KLayout DRC of a missing GDS passed" }
}
test gate_lvs_report_cut_tool_failed_or_netlist_missing_fails {
    set rep [file join $nor_dir lvs.report]
    if {![lindex [lvs::verdict $rep ""] 0]} { return "the good report fails" }
    set t [slurp $rep]
    set cutf [put [file join $gdir lvs_cut.report] [string range $t 0 [expr {[string first "Final result" $t] - 1}]]]
    foreach {what args} [list "report cut before its final result" [list $cutf ""] "report missing" [list [file join $gdir none.report] ""] \
                             "run ending with status 1" [list $rep "exited with status 1"]] {
        lassign [lvs::verdict {*}$args] ok why
        puts "  netgen $what: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
        if {$ok} { return "LVS with its $what passed" }
    }
    set ldir [file join $gdir lvs]
    file mkdir $ldir
    lassign [lvs::check [file join $gdir none.spice] $nsub [file join $nor_dir $nsub.sch.spice] $nsub $ldir] ok rep why
    puts "  layout netlist missing: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
    if {$ok} { return "LVS of a missing layout netlist passed" }
    set garbled [put [file join $gdir garbled.lvs.spice] [regsub -line "^\\.subckt $nsub .*\$" [slurp [file join $nor_dir $nsub.lvs.spice]] ".subckt other S R Q QN VPWR VGND"]]
    lassign [lvs::port_order $garbled $nsub [file join $nor_dir $nsub.sch.spice] $nsub] ok why
    puts "  layout netlist without its .subckt line: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
    if {$ok} { return "a port order without the layout's subcircuit passed" }
}
test gate_pex_without_resistors_cut_or_missing_fails {
    set net [file join $nor_dir $nsub.pex.spice]
    lassign [lay::pex_verdict $net $nsub] ok why
    if {!$ok} { return "the good R+C netlist fails: $why" }
    puts "  this run's R+C netlist: $why"
    set t [slurp $net]
    foreach {what f} [list "resistors removed (a C-only netlist)" [put [file join $gdir c_only.spice] [regsub -all -line {^R\S*\s.*$} $t "* removed"]] \
                          "capacitors removed" [put [file join $gdir r_only.spice] [regsub -all -line {^C\S*\s.*$} $t "* removed"]] \
                          "cut before .ends" [put [file join $gdir cut.pex.spice] [regsub -line {^\.ends.*$} $t ""]] \
                          "missing" [file join $gdir none.pex.spice]] {
        lassign [lay::pex_verdict $f $nsub] ok why
        puts "  R+C netlist $what: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
        if {$ok} { return "an R+C netlist with its $what passed" }
    }
}
test gate_readback_and_structure_without_input_fail {
    set d [file join $gdir nogds]
    file delete -force $d
    file mkdir $d
    lassign [lay::readback $d $nsub {Q QN}] ok why
    puts "  GDS read back from a folder without the GDS: [expr {$ok ? "PASS" : "FAIL"}] ($why)"
    if {$ok} { return "reading back a missing GDS passed" }
    foreach {what res} [list ring [layck::ring $d $nsub] mirror [layck::mirror $d] caps [layck::caps [file join $d none.spice]]] {
        puts "  $what without its input: [lindex $res 1]"
        if {[lindex $res 0]} { return "the $what check passed without its input" }
    }
}
test gate_signoff_without_or_with_cut_results_fails {
    set b [file join $gdir signoff_build]
    file delete -force $b
    file mkdir [file join $b results layout]
    file copy [file join $rdir nor.tcl] [file join $b results layout nor.tcl]
    put [file join $b results layout nand.tcl] [dict remove [slurp [file join $rdir nand.tcl]] complete]
    lassign [run_cmd env RASTAB_BUILD=$b [info nameofexecutable] [file join $tl_root layout signoff.tcl] lvs] st out
    puts [join [lmap l [split $out \n] { string cat "  " $l }] \n]
    if {$st != 1} { return "layout/signoff.tcl ended with status $st (1 expected)" }
    if {![regexp -line {^nor +lvs +PASS} $out]} { return "the complete results did not pass" }
    if {![regexp -line {^nand +lvs +FAIL .*cut short} $out]} { return "results without their closing key did not fail" }
    if {![regexp -line {^sa +lvs +FAIL .*no layout results} $out]} { return "missing results did not fail" }
}
done
