# The spec check: every row of the specification is reported with its text and
# a measurement (a row without one fails the check; the verdict on planted
# result files is tests/test_spec_gate.tcl); and a planted fault (the NOR's
# input pull-down doubled in width, characterized anew in its own build tree)
# makes the skew_mean and entropy rows fail.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root checks spec_check.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set tclsh [info nameofexecutable]
set checker [file join $tl_root checks spec_check.tcl]

lassign [run_cmd $tclsh $checker -form ci] st out
puts [join [lmap l [split $out \n] { string cat "  " $l }] \n]

test every_row_reported {
    foreach row [dict keys [dict get $S limits]] {
        if {![regexp -line "^$row " $out]} { return "row $row missing from the report" }
        set text [string range [dict get $S limits $row text] 0 9]
        if {[string first $text $out] < 0} { return "the specification's text of $row is not printed" }
    }
}
test no_row_without_measurement {
    set none [regexp -all -line {^\S+ .* NONE } $out]
    if {$none || $st != 0} { return "status $st, $none row(s) without a measurement" }
}
# the design against its specification: every row measured and met (listed
# in tests/misses.tcl while rows stand unmet; the unmet list gives them)
test design_meets_spec {
    set unmet [regexp -all -inline -line {^\S+ +\S+ .* (?:FAIL|NONE) .*$} $out]
    if {$st != 0 || [llength $unmet]} {
        return "[llength $unmet] row line(s) not met: [join [lmap l $unmet { join [lrange $l 0 2] { } }] {; }]"
    }
}
test misspelt_option_refused {
    lassign [run_cmd $tclsh $checker -frm ci] s1 o1
    if {$s1 == 0 || ![string match "*unknown option '-frm'*" $o1]} { return "status $s1: $o1" }
}

# The schematic entropy row at tt/27 C of a spec-check output: its measured
# figure (bit) and its status, into the caller's variables hv and sv.
proc entropy_tt27 {text hv sv} {
    upvar 1 $hv h $sv st
    regexp -line {^entropy +sch +tt/27 +>= \S+ bit +.*? ([-0-9.eE+]+) bit +\S+ bit +(PASS|FAIL)} $text -> h st
}

# Planted fault (tests/cases/faults/nor_xna1_doubled.tcl): the NOR's input
# pull-down XNA1 doubled in width, in a copy of the source tree whose own CI
# characterization of the NOR at tt/27 C (the form's Monte Carlo samples: the
# fault moves the mean by about two Sigma), entropy model and spec check run
# in the copy's build.
test fault_pulldown_doubled_fails_skew_and_entropy {
    set top [dict get $S bank topology]
    if {$top ne "nor"} { return "the bank topology is $top: this fault is planted in the NOR cell" }
    # the control: without the fault skew_mean passes; entropy passes, or (a
    # design that misses the row already) the fault must lower its figure
    if {![regexp -line "^skew_mean +sch +tt/27 .* PASS" $out]} { return "skew_mean at tt/27 does not pass without the fault: the fault test proves nothing" }
    if {![entropy_tt27 $out h0 e0]} { return "no entropy row at tt/27" }
    set root [faults::tree spec_pulldown]
    faults::apply $root [file join [faults::patch_dir] nor_xna1_doubled.tcl] $S nor
    set fenv [faults::env $root]
    set t0 [clock seconds]
    lassign [run_cmd sh -c "$fenv '$tclsh' bench/characterize.tcl -one 'nor tt 27' -form ci"] s1 o1
    if {$s1 != 0} { return "characterization of the faulted cell failed: [lindex [split $o1 \n] end]" }
    puts "  faulted: [lindex [split $o1 \n] end]"
    lassign [run_cmd sh -c "$fenv '$tclsh' bench/entropy.tcl -form ci"] s2 o2
    if {$s2 != 0} { return "entropy model on the faulted cell failed: $o2" }
    lassign [run_cmd sh -c "$fenv '$tclsh' checks/spec_check.tcl -form ci"] s3 o3
    puts "  the copy's characterization, entropy model and spec check: [expr {[clock seconds] - $t0}] s"
    set lines [regexp -all -inline -line {^(?:skew_mean|entropy) +sch +tt/27 .*$} $o3]
    foreach l $lines { puts "  $l" }
    if {![regexp -line "^skew_mean +sch +tt/27 .* FAIL" $o3]} { return "skew_mean at tt/27 did not fail" }
    if {![entropy_tt27 $o3 h1 e1]} { return "no entropy row at tt/27 for the faulted cell" }
    if {$e1 ne "FAIL"} { return "entropy at tt/27 did not fail" }
    if {$e0 eq "FAIL" && !($h1 < $h0)} { return "entropy at tt/27 failed without the fault ($h0 bit) and the fault did not lower it ($h1 bit)" }
}
done
