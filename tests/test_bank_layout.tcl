# The bank laid out whole: the results of `make bank` (Magic DRC on the
# drawing and on the GDS read back, KLayout DRC, netgen LVS on the GDS read
# back with every cell compared device by device and the port order, the R+C
# extraction, the cells' balance skew inside the extracted array, the extracted
# bank's bench); the fixed list of planted faults (tests/cases/faults/), each a
# patch applied to a copy of the source tree whose own bank flow runs; and the
# kit left unwritten.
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
    puts [format "  %s: %.1f x %.1f um, Magic DRC %d on the drawing, %d on the GDS read back, KLayout DRC %d" $name \
        [dict get $r width] [dict get $r height] [dict get $r magic_drc] [dict get $r magic_drc_gds] [dict get $r klayout_drc]]
    if {![lindex [dict get $r gates drc] 0]} { return [lindex [dict get $r gates drc] 1] }
    foreach k {magic_drc magic_drc_gds klayout_drc} { if {[dict get $r $k] != 0} { return "$k [dict get $r $k]" } }
}
test bank_lvs_transistor_level_cells {
    if {$r eq ""} { return "no bank layout results" }
    if {![dict get $r lvs]} { return [dict get $r lvs_message] }
    puts "  [dict get $r lvs_message]"
    # every cell compared as a circuit of devices, not a box: the entropy cell
    # and each standard cell extracted from the GDS read back
    set rep [slurp [file join [ng::build_dir bank_layout] lvs.report]]
    set sub [dict get $S cells $top subckt]
    foreach c [concat $sub [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [bank::netlist $S $top $n]]]] {
        if {![regexp "Circuit 1: $c " $rep]} { return "netgen did not compare $c as a circuit" }
        if {[regexp -nocase "$c\[^\\n\]*black box" $rep]} { return "$c was treated as a black box" }
    }
    lassign [lvs::port_order [file join [ng::build_dir bank_layout] $name.lvs.spice] $name [file join [ng::build_dir bank_layout] bank.sch.spice] $name] ok msg
    puts "  $msg"
    if {!$ok} { return $msg }
}
test bank_pex_of_the_gds {
    if {$r eq ""} { return "no bank layout results" }
    if {![dict exists $r gates pex]} { return "no R+C extraction verdict" }
    if {![lindex [dict get $r gates pex] 0]} { return [lindex [dict get $r gates pex] 1] }
    puts "  R+C netlist of the GDS read back: [dict get $r pex_message]"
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

# --- the fixed list of planted faults, on the bank -------------------------
# Each is a patch applied to a copy of the source tree: the bank's drawing
# (short, open, spacing: the copy's bank drawn from this run's cell layout)
# or the bank's cell (W and L: the copy's cell drawn first). The copy's
# bank/bank_build.tcl -stop signoff then gives the DRC and LVS verdicts; what
# each fault must do: faults::expect (checks/faults.tcl).
set fixed {short open cut_spacing_under cut_spacing_at w_past l_past}
set cmds {}; set logs {}; set roots {}
foreach fault $fixed {
    set root [faults::tree ${fault}_bank]
    set changed [faults::apply $root [file join [faults::patch_dir] $fault.tcl] $S bank]
    set e [faults::env $root]
    if {[string match *bank_draw.tcl [lindex $changed 0]]} {
        # the bank's cell as this run built it
        file mkdir [file join $root build layout]
        file copy [ng::build_dir layout $top] [file join $root build layout $top]
        set pre ""
    } else {
        set pre "$e tclsh layout/layout.tcl $top > ../layout.out 2>&1;"
    }
    lappend cmds "$pre $e tclsh bank/bank_build.tcl -stop signoff > ../bank.out 2>&1; echo \$? > ../bank.status"
    lappend logs [file join $root run.log]
    lappend roots $root
}
ng::run_jobs $cmds $logs 0 "planted bank faults"
foreach fault $fixed root $roots {
    test fault_${fault}_bank {
        set out [faults::ran_to_verdict bank_build.tcl [file join $root bank.out] [file join $root bank.status]]
        set v [dict create]
        foreach {- g k why} [regexp -all -inline -line {^bank +(drc|lvs) +(PASS|FAIL) +(.*)$} $out] { dict set v $g [list $k $why] }
        set d [faults::judge $fault $v]
        if {$d ne ""} { return $d }
    }
}

# --- ports swapped in the bank's .subckt line (bank/bank.tcl of a copy): LVS
# alone must fail against this run's layout (DRC zero)
foreach fault {swap_inputs swap_outputs swap_both} {
    test fault_${fault}_bank {
        if {$r eq ""} { return "no bank layout results" }
        foreach k {magic_drc magic_drc_gds klayout_drc} { if {[dict get $r $k] != 0} { return "the layout is not DRC clean ($k)" } }
        set root [faults::tree ${fault}_bank]
        faults::apply $root [file join [faults::patch_dir] $fault.tcl] $S bank
        lassign [run_cmd sh -c "[faults::env $root] tclsh checks/lvs.tcl bank [file join [ng::build_dir bank_layout] $name.lvs.spice]"] st out
        puts "  DRC 0 (this run's layout); $out"
        if {$st != 1} { return "checks/lvs.tcl ended with status $st (1 expected): $out" }
        if {![regexp {^LVS bank: FAIL: port order differs} $out]} { return "LVS did not fail on the port order alone: $out" }
    }
}

# --- nothing under the kit written by the bank flow -------------------------
# Files under root newer than the stamp file.
proc kit_changes {root stamp} {
    if {![file readable $stamp]} { error "no stamp $stamp" }
    split [string trim [exec find $root -newer $stamp -type f]] \n
}
test kit_unchanged_by_the_bank_flow {
    # the stamp of this run's bank flow; the planted faults' bank flows ran since
    set stamp [file join [ng::build_dir results bank_layout] $top.started]
    set ch [lsearch -all -inline -not [kit_changes $::env(PDK_ROOT) $stamp] ""]
    puts "  [llength $ch] file(s) under $::env(PDK_ROOT) changed since the bank flow started ([clock format [file mtime $stamp] -format %T])"
    if {[llength $ch]} { return "the kit changed: [lrange $ch 0 4]" }
}
test bank_std_cells_read_from_the_copy {
    # Magic's log of the bank's drawing: every standard cell read from the copy in build/
    set log [slurp [file join [ng::build_dir bank_layout] magic.log]]
    set reads [regexp -all -inline -line {^Cell (sky130_fd_sc_hd__\S+) read from path (\S+)$} $log]
    if {![llength $reads]} { return "no standard cell read in [file join [ng::build_dir bank_layout] magic.log]" }
    set hd [file join [ng::build_dir bank_layout] hd]
    foreach {- c p} $reads { if {[file normalize $p] ne $hd} { return "$c read from $p, not from the copy $hd" } }
    puts "  [expr {[llength $reads] / 3}] standard cells read from $hd"
}
test kit_check_catches_a_written_file {
    # planted: a copy of a standard cell's folder as a kit, one file written into it
    set kit [file join [ng::build_dir tests kit] sky130A libs.ref sky130_fd_sc_hd mag]
    file mkdir $kit
    set src [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__xor2_1.mag]
    file copy -force $src $kit
    file mtime [file join $kit sky130_fd_sc_hd__xor2_1.mag] [expr {[clock seconds] - 100}]
    set stamp [file join [ng::build_dir tests kit] stamp]
    set fh [open $stamp w]; close $fh
    file mtime $stamp [expr {[clock seconds] - 50}]
    set fh [open [file join $kit sky130_fd_sc_hd__xor2_1.ext] w]; puts $fh "planted"; close $fh
    set ch [kit_changes [ng::build_dir tests kit] $stamp]
    puts "  planted: an .ext file written into a copy of the kit's folder: found [llength $ch] ([lmap c $ch { file tail $c }])"
    if {[llength $ch] != 1} { return "the check found [llength $ch] changed file(s), not the one written" }
}
done
