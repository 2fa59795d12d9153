# bank/bank_build.tcl -- the bank of the spec's topology laid out whole, checked
# and extracted.
#
#   tclsh bank/bank_build.tcl ?-form ci|full?
#
# Needs the cell layouts (make layout). Steps, each printed as it starts:
#   1. plan (bank/bank_plan.tcl) and drawing in Magic (bank/bank_layout.tcl):
#      Magic full DRC, GDS, LVS netlist, LEF, R+C extraction of the whole bank
#   2. KLayout sky130A_mr.drc (feol, beol, offgrid)
#   3. netgen LVS against the bank netlist of bank/bank.tcl: the entropy cells
#      compared device by device (their schematic sub-circuit is given in full),
#      the kit's standard cells at cell level
#   4. PNGs (docs/img/layout_bank*.png); the LEF stays in build/ (make views
#      copies it to views/rastab_bank.lef, a test compares the two)
#   5. the balance skew of the cells inside the array: the edge cells and the
#      centre cell, each as its extracted cell netlist with the loads its Q and
#      QN carry in the extracted bank (wire capacitance from the bank's R+C
#      netlist, less the cell's own, plus the XOR input on Q), at the form's
#      corners (mismatch off)
#   6. the bank benches (bench/bank_bench.tcl): the schematic banks of the
#      form (every topology) and the extracted bank netlist (supply current,
#      leakage, first valid bit, energy), at tt/27 C (ci) or every corner
#      (full), all in one pool of parallel runs
# Results: build/results/bank_layout/<top>.tcl, build/results/bank_<form>/ and
# build/results/bank_<form>_extracted/.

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

# Plan and draw; returns Magic's result dict. fault: optional Tcl file of
# drawing commands run after the drawing (checks/faults.tcl).
proc bbuild::draw {S top n dir {fault ""} {pex 1}} {
    lassign [cell_build $S $top] cdir cres
    set sub [dict get $S cells $top subckt]
    set p [bplan::plan $S $top $n [dict get $cres geometry] [file join $cdir $sub.lef]]
    dict set p name [bank::name $top $n]
    dict set p celldir $cdir
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set fh [open [file join $dir plan.tcl] w]; puts $fh $p; close $fh
    set ::env(RASTAB_BANK_DIR) $dir
    set ::env(RASTAB_LAYOUT_FAULT) $fault
    set ::env(RASTAB_BANK_NOPEX) [expr {!$pex}]
    set log [file join $dir magic.log]
    catch {lay::magic [file join $bbuild::here bank_layout.tcl] >$log 2>@1}
    set res [file join $dir result.tcl]
    if {![file readable $res]} { ng::die "Magic did not finish the bank (see $log)" }
    set fh [open $res]; set r [read $fh]; close $fh
    dict merge $r [dict create plan [dict get $p info]]
}

# The schematic for LVS: the kit's standard cells (included in place), the
# entropy cell's sub-circuit with its sizes, the bank.
proc bbuild::schematic {S top n dir} {
    set cs [lvs::schematic $S $top [file join $dir cell.sch.spice]]
    set fh [open $cs]; set ct [read $fh]; close $fh
    set f [file join $dir bank.sch.spice]
    set fh [open $f w]
    puts $fh "* [bank::name $top $n]: schematic for LVS (bank/bank.tcl)\n.include [bank::hd_spice]\n$ct\n[bank::netlist $S $top $n]"
    close $fh
    return $f
}

# DRC (both tools) and LVS of a drawn bank: dict magic_drc klayout_drc
# klayout_categories lvs lvs_message.
proc bbuild::check {S top n dir r} {
    set name [bank::name $top $n]
    set out [dict create magic_drc [dict get $r drc]]
    lassign [lay::klayout_drc $dir $name] nk rep cats
    dict set out klayout_drc $nk
    dict set out klayout_categories $cats
    set sch [schematic $S $top $n $dir]
    lassign [lvs::run [file join $dir $name.lvs.spice] $name $sch $name $dir] ok rep msg
    dict set out lvs $ok
    dict set out lvs_message $msg
    return $out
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
    set o [ng::options [dict create form ci] $argv]
    set form [dict get $o form]
    set top [dict get $S bank topology]
    set n [spec::value $S bank N]
    set name [bank::name $top $n]
    set dir [ng::build_dir bank_layout]
    set t0 [clock seconds]
    bbuild::say "drawing $name in Magic (plan, DRC, GDS, LVS netlist, LEF, R+C extraction)"
    set r [bbuild::draw $S $top $n $dir]
    set plan [dict get $r plan]
    bbuild::say [format "%.1f x %.1f um, %d met3 tracks, Magic DRC %d ([expr {[clock seconds] - $t0}] s)" \
        [dict get $plan width] [dict get $plan height] [dict get $plan tracks] [dict get $r drc]]
    bbuild::say "KLayout DRC and netgen LVS"
    set res [dict merge [dict create area [dict get $r area] bbox [dict get $r bbox]] $plan [bbuild::check $S $top $n $dir $r]]
    bbuild::say [format "KLayout DRC %d, LVS %s" [dict get $res klayout_drc] [dict get $res lvs_message]]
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
    # the bank benches: the schematic banks of the form and the extracted bank,
    # in one pool of parallel runs
    set f [file join [ng::build_dir results bank_layout] $top.tcl]
    set fh [open $f.tmp w]; puts $fh $res; close $fh
    file rename -force $f.tmp $f
    bbuild::say "bank benches: the schematic banks and the extracted bank (some minutes each)"
    bankb::run_all $S $form [bankb::jobs $S $form [file join $dir $name.pex.spice]]
    foreach k $probe {
        bbuild::say [format "cell %d in the array: Q load %.2f fF, QN load %.2f fF, balance %s" $k \
            [expr {[lindex [dict get $loads $k] 0] * 1e15}] [expr {[lindex [dict get $loads $k] 1] * 1e15}] \
            [join [lmap {ct t} [dict get $res array_skew $k] { format "%s %.1f fs" [join $ct /] [expr {$t * 1e15}] }] ", "]]
    }
    set ok [expr {[dict get $res magic_drc] == 0 && [dict get $res klayout_drc] == 0 && [dict get $res lvs]}]
    bbuild::say "done in [expr {[clock seconds] - $t0}] s: [expr {$ok ? "DRC and LVS clean" : "FAILED"}] ($f)"
    if {!$ok} { ng::die "the bank layout failed DRC or LVS (see $dir)" }
}
