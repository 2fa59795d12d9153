# checks/faults.tcl -- planted faults, always applied to copies in build/faults,
# never to the sources: each is a patch under tests/cases/faults/ applied to a
# copy of the source tree, whose own benches, checks and flow then run
# unchanged (faults::tree, faults::apply, faults::measure).

source [file join [file dirname [info script]] .. spec spec.tcl]

namespace eval faults {}

proc faults::dir {} {
    set b [expr {[info exists ::env(RASTAB_BUILD)] ? $::env(RASTAB_BUILD) : [file join $::spec::root build]}]
    set d [file join $b faults]
    file mkdir $d
    return $d
}

proc faults::read {f} { set fh [open $f]; set t [::read $fh]; close $fh; return $t }
proc faults::write {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }

# --- the patches -----------------------------------------------------------
# Each is a Tcl file under tests/cases/faults/ whose first line says it is a
# deliberate test bug and whose next lines say what it breaks. It is applied
# to a copy of the source tree (build/faults/<tag>/src, with its own build/
# beside it), and the copy's own flow, benches or checks run on it; the
# product reads no fault switch. A patch defines what it damages:
#   proc fault::cell {S cell geo}  Magic Tcl drawn after a cell's drawing
#                                  (appended to the copy of the cell's drawing
#                                  script, whose draw proc it wraps)
#   proc fault::bank {plan}        the same after the bank's drawing
#                                  (bank/bank_draw.tcl)
#   set fault::swaps {{a b} ...}   port names swapped in the schematic's
#                                  .subckt line, each pair whose two names are
#                                  both on it (the cell's netlist; bank/bank.tcl)
#   set fault::append_to FILE      the patch appended to the copy of FILE (a
#                                  path in the tree), for any design
#   set fault::edit {FILE re sub}  a text substitution in the copy of FILE (a
#                                  path in the tree): the regular expression re
#                                  (Tcl's, whole text; (?n) makes it line-wise)
#                                  must match exactly once and is replaced by
#                                  sub (regsub's \1 ... refer to its groups)

variable faults::tree_dirs {spec layout cells bank bench checks model hand}

# What each planted fault must do to the sign-off gates of a design it
# damages: gate -> PASS, or {FAIL regexp that the reason must match}.
variable faults::expect {
    short             {drc PASS lvs {FAIL {do not match}}}
    open              {drc PASS lvs {FAIL {do not match}}}
    cut_spacing_under {drc {FAIL {on the drawing: .*mcon\.2.*on the GDS read back: .*mcon\.2.*KLayout sky130A_mr: .*ct\.2}} lvs PASS}
    cut_spacing_at    {drc PASS lvs PASS}
    w_past            {drc PASS lvs {FAIL {property errors \(w circuit1: }}}
    w_inside          {drc PASS lvs PASS pex PASS}
    l_past            {drc PASS lvs {FAIL {property errors \(l circuit1: }}}
    l_inside          {drc PASS lvs PASS pex PASS}
    tie_q_vgnd        {drc PASS lvs {FAIL {do not match}}}
    tie_inputs        {drc PASS lvs {FAIL {do not match}}}
    open_via          {drc PASS lvs {FAIL {do not match}}}
    load_q            {drc PASS lvs PASS}
    ring_gap          {lvs PASS structure {FAIL {ring: guard ring open}}}
    q_stub            {lvs PASS structure {FAIL {mirror: Q and QN not mirror images}}}
}

# The output of a copy's flow script, which must have ended with a verdict:
# exit status 0 or 1 (read from statusfile), no Tcl error trace and no
# stop of ng::die. Raises an error naming what went wrong.
proc faults::ran_to_verdict {script outfile statusfile} {
    set st [expr {[file readable $statusfile] ? [string trim [read $statusfile]] : ""}]
    set out [expr {[file readable $outfile] ? [read $outfile] : ""}]
    if {$st ni {0 1}} { error "$script ended with status '$st' (a verdict is 0 or 1): [string range $out end-300 end]" }
    if {[regexp -line {while executing|invoked from within|^rastab: } $out]} { error "$script stopped with an error: [string range $out end-300 end]" }
    return $out
}

# A fault run's verdicts (dict gate -> {PASS|FAIL reason}) against what the
# fault must do: "" or what differs. Prints each verdict.
proc faults::judge {fault v} {
    variable expect
    dict for {g w} [dict get $expect $fault] {
        if {![dict exists $v $g]} { return "no $g verdict" }
        lassign [dict get $v $g] k why
        puts "  $g $k $why"
        lassign $w want re
        if {$k ne $want} { return "$g: $k where $want was expected ($why)" }
        if {$want eq "FAIL" && ![regexp -- $re $why]} { return "$g fails, but not for the planted reason /$re/: $why" }
    }
    return ""
}

proc faults::patch_dir {} { file join $::spec::root tests cases faults }

# What a patch defines: dict cell 0|1 bank 0|1 swaps {...} append_to FILE|""
# edit {FILE re sub}|"".
proc faults::patch_info {patch} {
    set t [read $patch]
    if {![regexp {^# DELIBERATE TEST BUG} $t]} { error "$patch: a planted fault's first line must say it is a deliberate test bug" }
    set i [interp create]
    $i eval [prelude]
    $i eval $t
    set out [dict create cell [expr {[$i eval {info procs ::fault::cell}] ne ""}] \
        bank [expr {[$i eval {info procs ::fault::bank}] ne ""}] \
        swaps [$i eval {expr {[info exists ::fault::swaps] ? $::fault::swaps : {}}}] \
        append_to [$i eval {expr {[info exists ::fault::append_to] ? $::fault::append_to : ""}}] \
        edit [$i eval {expr {[info exists ::fault::edit] ? $::fault::edit : ""}}]]
    if {[dict get $out edit] ne "" && [llength [dict get $out edit]] != 3} { error "$patch: fault::edit is {FILE regexp replacement}" }
    interp delete $i
    return $out
}

# What precedes a patch: the fault namespace, with the folder of the patches
# (a patch may source a helper from there).
proc faults::prelude {} {
    format "namespace eval ::fault { variable dir {%s} }\n" [patch_dir]
}

# A fresh copy of the source tree for one damaged design: returns its root
# (the copy in <root>/src, its builds in <root>/build, which links set-up's venv).
proc faults::tree {tag} {
    variable tree_dirs
    set root [file join [dir] $tag]
    file delete -force $root
    file mkdir [file join $root src docs img] [file join $root build]
    foreach d $tree_dirs { file copy [file join $::spec::root $d] [file join $root src $d] }
    # the Python venv of set-up is the machine's, not the product's: the copy uses it
    set venv [file join [file dirname [dir]] venv]
    if {[file isdirectory $venv]} { file link -symbolic [file join $root build venv] $venv }
    return $root
}

# Swap each pair of port names that are both on a .subckt line of file f.
proc faults::swap_ports {f swaps} {
    set n 0
    set out {}
    foreach line [split [read $f] \n] {
        if {[string match -nocase "*.subckt *" $line]} {
            foreach pair $swaps {
                lassign $pair a b
                if {[regexp "\\m$a\\M" $line] && [regexp "\\m$b\\M" $line]} {
                    regsub -all "\\m$a\\M" $line "\x01" line
                    regsub -all "\\m$b\\M" $line $a line
                    set line [string map [list "\x01" $b] $line]
                    incr n
                }
            }
        }
        lappend out $line
    }
    if {!$n} { error "no port pair of {$swaps} on a .subckt line of $f" }
    write $f [join $out \n]
}

# Apply a patch to the copy at root for a design (a cell of the spec, or
# "bank"); for the bank a cell patch damages the bank's cell. Returns the
# files it changed.
proc faults::apply {root patch S design} {
    set info [patch_info $patch]
    set text [read $patch]
    set src [file join $root src]
    set name [file tail $patch]
    set changed {}
    set cell [expr {$design eq "bank" ? [dict get $S bank topology] : $design}]
    if {[llength [dict get $info swaps]]} {
        set f [file join $src [expr {$design eq "bank" ? "bank/bank.tcl" : [dict get $S cells $cell file]}]]
        swap_ports $f [dict get $info swaps]
        lappend changed $f
    }
    if {[dict get $info edit] ne ""} {
        lassign [dict get $info edit] rel re sub
        set f [file join $src $rel]
        if {![file readable $f]} { error "$patch: no file $rel in the copy" }
        set t [read $f]
        set n [regexp -all -- $re $t]
        if {$n != 1} { error "$patch: the edit's expression matches $n times in $rel (it must match once)" }
        regsub -- $re $t $sub t
        write $f $t
        lappend changed $f
    }
    if {[dict get $info append_to] ne ""} {
        set f [file join $src [dict get $info append_to]]
        write $f "[read $f]\n# ---- appended by checks/faults.tcl: the deliberate test bug tests/cases/faults/$name ----\n[prelude]$text\n"
        lappend changed $f
    } elseif {[dict get $info bank] && $design eq "bank"} {
        set f [file join $src bank bank_draw.tcl]
        write $f "[read $f]\n# ---- appended by checks/faults.tcl: the deliberate test bug tests/cases/faults/$name ----\n[prelude]$text
rename ::bdraw::draw ::bdraw::draw_clean
proc ::bdraw::draw {plan} { ::bdraw::draw_clean \$plan; ::fault::bank \$plan }\n"
        lappend changed $f
    } elseif {[dict get $info cell]} {
        set kind [dict get $S cells $cell kind]
        set f [file join $src [dict get $S cells $cell layout]]
        write $f "[read $f]\n# ---- appended by checks/faults.tcl: the deliberate test bug tests/cases/faults/$name ----\n[prelude]$text
rename ::${kind}::draw ::${kind}::draw_clean
proc ::${kind}::draw {S cell} { set geo \[::${kind}::draw_clean \$S \$cell\]; ::fault::cell \$S \$cell \$geo; return \$geo }\n"
        lappend changed $f
    }
    if {![llength $changed]} { error "$patch damages nothing of design $design" }
    return $changed
}

# The shell prefix that runs a command of the copy at root: its own build
# directory, the copy's spec.
proc faults::env {root} {
    format "cd '%s' && env -u RASTAB_SPEC RASTAB_BUILD='%s'" [file join $root src] [file join $root build]
}

# Run a Tcl script in the copy at root (its working directory the copy's
# source tree, its build the copy's; the script is written to <root>/name.tcl).
# The script ends by printing one line "MEASURED <list>"; returns that list's
# one element, or raises an error with the end of the script's output.
proc faults::measure {root name script} {
    write [file join $root $name.tcl] $script
    set st [catch {exec sh -c "[env $root] '[info nameofexecutable]' ../$name.tcl" 2>@1} out]
    if {$st || ![regexp -line {^MEASURED (.*)$} $out -> m] || [llength $m] != 1} {
        error "$name.tcl in the copy [file tail $root] did not finish: [string range $out end-400 end]"
    }
    lindex $m 0
}
