# bank/bank_build.tcl -- the bank of the spec's topology laid out whole, signed
# off on its GDS and extracted.
#
#   tclsh bank/bank_build.tcl ?-form ci|full? ?-stop signoff|all?
#
# Needs the cell layouts (make layout). Steps, each printed as it starts (every
# earlier result removed first):
#   1. plan (bank/bank_plan.tcl) and drawing in Magic (bank/bank_layout.tcl,
#      bank/bank_draw.tcl) with the kit's standard-cell layouts copied into
#      build/ (nothing is written under $PDK_ROOT): Magic full DRC of the
#      drawing, GDS, LEF
#   2. the GDS read back into a fresh Magic (layout/readback.tcl): Magic full
#      DRC, the LVS netlist; KLayout sky130A_mr.drc (feol, beol, offgrid) on
#      the GDS
#   3. netgen LVS against the bank netlist of bank/bank.tcl, every cell
#      compared device by device (the entropy cell's schematic sub-circuit and
#      the kit's standard-cell netlists given in full), and the port order
#   With -stop signoff the run ends here (the damaged copies of the gate tests).
#   4. R+C extraction of the GDS read back (layout/pex.tcl)
#   5. PNGs (docs/img/layout_bank*.png); the LEF stays in build/ (make views
#      copies it to views/rastab_bank.lef, a test compares the two)
#   6. the balance skew of the cells inside the array: the edge cells and the
#      centre cell, each as its extracted cell netlist with the loads its Q and
#      QN carry in the extracted bank (wire capacitance from the bank's R+C
#      netlist, less the cell's own, plus the XOR input on Q), at the form's
#      corners (mismatch off)
#   7. the bank benches (bench/bank_bench.tcl): the schematic banks of the
#      form (every topology) and the extracted bank netlist (supply current,
#      leakage, first valid bit, energy), at tt/27 C (ci) or every corner
#      (full), all in one pool of parallel runs
# A gate (drc, lvs, pex) that fails prints its reason and ends the run with
# status 1. Results: build/results/bank_layout/<top>.tcl, build/results/bank_<form>/
# and build/results/bank_<form>_extracted/.

namespace eval bbuild {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $bbuild::here .. layout layout.tcl]
source [file join $bbuild::here bank_plan.tcl]
source [file join $bbuild::here .. bench bank_bench.tcl]

proc bbuild::say {msg} { puts "bank layout: $msg"; flush stdout }

# The cell layout's build results (make layout).
proc bbuild::cell_build {S top} {
    set sub [dict get $S cells $top subckt]
    set cdir [ng::build_dir layout $top]
    foreach f [list result.tcl $sub.lef $sub.mag $sub.pex.spice] {
        if {![file readable [file join $cdir $f]]} { ng::die "no cell layout [file join $cdir $f] (run 'make layout' first)" }
    }
    set fh [open [file join $cdir result.tcl]]; set r [read $fh]; close $fh
    list $cdir $r
}

# The kit's layouts of the standard cells a plan places, copied into dir/hd/
# (Magic writes .ext files beside the layouts it extracts; the kit stays as it is).
proc bbuild::copy_std_cells {plan dir} {
    set src [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set hd [file join $dir hd]
    file mkdir $hd
    set masters [lsort -unique [lmap i [dict get $plan insts] { lindex $i 1 }]]
    foreach m $masters {
        if {![string match sky130_fd_sc_hd__* $m]} continue
        set f [file join $src $m.mag]
        if {![file readable $f]} { ng::die "standard-cell layout not found: $f" }
        file copy -force $f [file join $hd $m.mag]
    }
}

# Plan and draw into dir (emptied first); returns {ok why result}, the result
# being Magic's with the plan's figures.
proc bbuild::draw {S top n dir} {
    lassign [cell_build $S $top] cdir cres
    set sub [dict get $S cells $top subckt]
    set p [bplan::plan $S $top $n [dict get $cres geometry] [file join $cdir $sub.lef]]
    dict set p name [bank::name $top $n]
    dict set p celldir $cdir
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set fh [open [file join $dir plan.tcl] w]; puts $fh $p; close $fh
    copy_std_cells $p $dir
    set log [file join $dir magic.log]
    set st [lay::magic [file join $bbuild::here bank_layout.tcl] $log [list RASTAB_BANK_DIR $dir]]
    set r [lay::result_of [file join $dir result.tcl] "Magic (drawing, see $log)" $st why]
    if {$r eq ""} { return [list 0 $why ""] }
    list 1 "" [dict merge $r [dict create plan [dict get $p info]]]
}

# DRC (Magic on the drawing and on the GDS read back, KLayout on the GDS) and
# LVS (netgen and port order, on the GDS read back) of a drawn bank: dict of
# gates {drc {ok why} lvs {ok why}} and the figures.
proc bbuild::check {S top n dir r} {
    set name [bank::name $top $n]
    lassign [lay::readback $dir $name] rok rwhy rb
    set sch [expr {$rok ? [lvs::bank_schematic $S $top $n $dir] : ""}]
    lay::add [lay::drc_gate $dir $name $rok $rwhy] [lay::lvs_gate $dir $name $sch $rok $rwhy]
}

# One verdict line per gate: "bank <gate> PASS|FAIL <reason>".
proc bbuild::verdicts {res} {
    set lines {}
    foreach g {drc lvs pex} {
        if {![dict exists $res gates $g]} continue
        lassign [dict get $res gates $g] ok why
        set what [dict get {drc "Magic drc(full) on the drawing and on the GDS read back, KLayout sky130A_mr on the GDS"
            lvs "netgen on the GDS read back, port order" pex "R+C netlist of the GDS read back"} $g]
        lappend lines [format "bank  %-4s %s  %s" $g [expr {$ok ? "PASS" : "FAIL"}] [expr {$ok ? $what : $why}]]
    }
    join $lines \n
}

# Total capacitance (F) on every net of a netlist, nodes n and n.<k> counted
# as net n: dict net -> C.
proc bbuild::net_caps {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set c [dict create]
    foreach line [split $t \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set v [string map {f e-15 a e-18 p e-12} $v]
        if {![string is double -strict $v]} continue
        foreach node [list $a $b] {
            regsub {\.[nt]\d+$} $node "" net
            dict set c $net [expr {([dict exists $c $net] ? [dict get $c $net] : 0.0) + $v}]
        }
    }
    return $c
}

# Loads of the probed cells in the array: dict k -> {cq cqn} (F).
proc bbuild::array_loads {S top n bankpex cellpex cells} {
    set cb [net_caps $bankpex]
    set cc [net_caps $cellpex]
    set pin [ng::hd_pin_cap xor2_1 A]
    set out [dict create]
    foreach k $cells {
        foreach {net bnet} [list Q q$k QN C$k.QN] {
            if {![dict exists $cb $bnet]} { ng::die "net $bnet not in the extracted bank $bankpex" }
            if {![dict exists $cc $net]} { ng::die "net $net not in the extracted cell $cellpex" }
            set ext($net) [expr {max(0.0, [dict get $cb $bnet] - [dict get $cc $net])}]
        }
        # Q drives an XOR input in the bank, QN nothing
        dict set out $k [list [expr {$ext(Q) + $pin}] $ext(QN)]
    }
    return $out
}

# Balance points (s) of the probed cells at the given corners: dict k -> {ct t}.
proc bbuild::array_skew {SX top loads corners dir} {
    set ks [dict keys $loads]
    set decks {}
    foreach ct $corners {
        lassign $ct corner temp
        lappend decks [bal::search_deck $SX $top $dir array_${corner}_$temp count [llength $ks] \
            loads [dict values $loads] corner $corner temp $temp]
    }
    set out [dict create]
    foreach ct $corners r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "array balance"] d $decks {
        foreach k $ks p [bal::balance_points $SX $top $r] {
            if {![dict get $p ok]} { ng::die "balance search of cell $k in the array at $ct failed ([dict get $p why]); see [ng::log_of $d]" }
            dict set out $k $ct [dict get $p time]
        }
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "bank_build.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create form ci stop all] $argv]
    set form [dict get $o form]
    if {[dict get $o stop] ni {signoff all}} { ng::die "-stop must be signoff or all, not '[dict get $o stop]'" }
    set top [dict get $S bank topology]
    set n [spec::value $S bank N]
    set name [bank::name $top $n]
    set dir [ng::build_dir bank_layout]
    set f [file join [ng::build_dir results bank_layout] $top.tcl]
    # no result of an earlier run survives this one; the stamp marks the
    # flow's start (a test shows that nothing under $PDK_ROOT is newer)
    file delete -force $f
    set fh [open [file join [ng::build_dir results bank_layout] $top.started] w]; puts $fh [clock seconds]; close $fh
    set t0 [clock seconds]
    bbuild::say "drawing $name in Magic (plan, DRC, GDS)"
    lassign [bbuild::draw $S $top $n $dir] ok why r
    if {!$ok} {
        puts "bank  draw FAIL  $why"
        exit 1
    }
    set plan [dict get $r plan]
    bbuild::say [format "%.1f x %.1f um, %d met3 tracks ([expr {[clock seconds] - $t0}] s)" \
        [dict get $plan width] [dict get $plan height] [dict get $plan tracks]]
    bbuild::say "the GDS read back: Magic DRC, LVS netlist; KLayout DRC; netgen LVS"
    set res [dict merge [dict create area [dict get $r area] bbox [dict get $r bbox]] $plan [bbuild::check $S $top $n $dir $r]]
    set failed [expr {![lindex [dict get $res gates drc] 0] || ![lindex [dict get $res gates lvs] 0]}]
    if {!$failed && [dict get $o stop] eq "all"} {
        bbuild::say "R+C extraction of the GDS read back"
        lassign [lay::pex $dir $name] pok pmsg
        dict set res gates pex [list $pok [expr {$pok ? "" : $pmsg}]]
        dict set res pex_message $pmsg
        set failed [expr {!$pok}]
    }
    puts [bbuild::verdicts $res]
    if {$failed || [dict get $o stop] eq "signoff"} {
        dict set res complete 1
        L::write_result $f $res
        bbuild::say "done in [expr {[clock seconds] - $t0}] s: [expr {$failed ? "FAILED" : "DRC and LVS clean"}] ($f)"
        exit [expr {$failed ? 1 : 0}]
    }
    set img [file join $spec::root docs img]
    lay::render [file join $dir $name.gds] [file join $img layout_bank.png] 1400
    # a detail: the first four cells, their XORs, a clock driver and the straps
    lay::render [file join $dir $name.gds] [file join $img layout_bank_detail.png] 1000 \
        [list -0.5 -0.5 [expr {4 * [dict get $plan pitch] + 0.5}] [expr {[dict get $plan height] + 0.5}]]
    # the cells inside the array
    set cdir [ng::build_dir layout $top]
    set sub [dict get $S cells $top subckt]
    set probe [lsort -integer -unique [list 0 [dict get $plan centre_cell] [expr {$n - 1}]]]
    set loads [bbuild::array_loads $S $top $n [file join $dir $name.pex.spice] [file join $cdir $sub.pex.spice] $probe]
    set SX [spec::load [file join [ng::build_dir layout] spec_extracted.tcl]]
    set corners [spec::corner_list $S [expr {$form eq "full" ? "all" : "ci"}]]
    bbuild::say "balance skew of cells [join $probe {, }] in the array at [llength $corners] corner(s)"
    dict set res array_loads $loads
    dict set res array_skew [bbuild::array_skew $SX $top $loads $corners [ng::build_dir bank_layout array]]
    dict set res complete 1
    L::write_result $f $res
    # the bank benches: the schematic banks of the form and the extracted bank,
    # in one pool of parallel runs
    bbuild::say "bank benches: the schematic banks and the extracted bank (some minutes each)"
    bankb::run_all $S $form [bankb::jobs $S $form [file join $dir $name.pex.spice]]
    foreach k $probe {
        bbuild::say [format "cell %d in the array: Q load %.2f fF, QN load %.2f fF, balance %s" $k \
            [expr {[lindex [dict get $loads $k] 0] * 1e15}] [expr {[lindex [dict get $loads $k] 1] * 1e15}] \
            [join [lmap {ct t} [dict get $res array_skew $k] { format "%s %.1f fs" [join $ct /] [expr {$t * 1e15}] }] ", "]]
    }
    bbuild::say "done in [expr {[clock seconds] - $t0}] s: DRC and LVS clean, extracted ($f)"
}
