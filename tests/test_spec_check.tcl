# The spec check (issue 5): every row of the spec table is reported with the
# brief's figure, none is skipped, and the design passes; and a planted fault
# (the NOR's input pull-down doubled in width, characterized anew in its own
# build tree) makes the skew_mean and entropy rows fail (the entropy row, where
# the design misses it already, with a lower figure).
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
        set brief [string range [dict get $S limits $row brief] 0 9]
        if {[string first $brief $out] < 0} { return "the brief's figure of $row is not printed" }
    }
}
test no_row_without_measurement {
    set none [regexp -all -line {^\S+ .* none .*FAIL} $out]
    if {$none} { return "$none row(s) without a measurement" }
}
test misspelt_option_refused {
    lassign [run_cmd $tclsh $checker -frm ci] s1 o1
    if {$s1 == 0 || ![string match "*unknown option '-frm'*" $o1]} { return "status $s1: $o1" }
}
test design_meets_spec {
    if {$st != 0} {
        return "spec check failed: [join [regexp -all -inline -line {^\S+ +\S+ .*FAIL.*$} $out] {; }]"
    }
}

# The bank must hold the cells its criterion needs: with entropy figures
# written by hand into a build tree of their own (tests/cases/entropy_nreq.tcl
# writes them), the bank_size row passes at N_req = N - 1 and fails, naming the
# spec's N, at N_req = N + 1.
source [file join $tl_root tests cases entropy_nreq.tcl]
test bank_size_check_catches_too_few_cells {
    set N [spec::value $S bank N]
    set res {}
    foreach nreq [list [expr {$N - 1}] [expr {$N + 1}]] {
        set b [file join [faults::dir] spec_nreq_$nreq]
        cases::entropy_nreq $S $b $nreq
        lassign [run_cmd env RASTAB_BUILD=$b $tclsh $checker -form ci] - o
        set row [lindex [regexp -all -inline -line {^bank_size .*$} $o] 0]
        puts "  N_req $nreq: $row"
        lappend res $row
    }
    lassign $res ok bad
    if {![string match "* PASS *" $ok] || [string match "*ABOVE*" $ok]} { return "N_req = N - 1 did not pass: $ok" }
    if {![string match "* FAIL *" $bad] || ![string match "*ABOVE the spec's N*" $bad]} { return "N_req = N + 1 was not caught: $bad" }
}

# Planted fault: NOR input pull-down (XNA1) doubled, in its own build tree.
test fault_pulldown_doubled_fails_skew_and_entropy {
    set top [dict get $S bank topology]
    if {$top ne "nor"} { return "SKIP: the bank topology is $top, not nor" }
    # the control: without the fault skew_mean passes; entropy passes, or (a
    # design that misses the row already) the fault must lower its figure
    if {![regexp -line "^skew_mean +sch +tt/27 .* PASS" $out]} { return "skew_mean at tt/27 does not pass without the fault: the fault test proves nothing" }
    if {![regexp -line {^entropy +sch +tt/27 +>= \S+ bit +.*? ([0-9.]+) bit +\S+ bit +(PASS|FAIL)} $out -> h0 e0]} { return "no entropy row at tt/27" }
    set froot [file join [faults::dir] spec_pulldown]
    file mkdir $froot
    if {![file exists [file join $froot venv]]} {
        file link -symbolic [file join $froot venv] [file join [ng::build_dir] venv]
    }
    set F [faults::resize $S nor XNA1 2]
    set fenv [list RASTAB_BUILD=$froot RASTAB_SPEC=[dict get $F _file]]
    lassign [run_cmd env {*}$fenv $tclsh [file join $tl_root bench characterize.tcl] -one "nor tt 27" -form ci -predict 0] s1 o1
    if {$s1 != 0} { return "characterization of the faulted cell failed: [lindex [split $o1 \n] end]" }
    puts "  faulted: [lindex [split $o1 \n] end]"
    lassign [run_cmd env {*}$fenv $tclsh [file join $tl_root bench entropy.tcl] -form ci] s2 o2
    if {$s2 != 0} { return "entropy model on the faulted cell failed: $o2" }
    lassign [run_cmd env {*}$fenv $tclsh $checker -form ci] s3 o3
    set lines [regexp -all -inline -line {^(?:skew_mean|entropy) +sch +tt/27 .*$} $o3]
    foreach l $lines { puts "  $l" }
    if {$s3 == 0} { return "the spec check passed the faulted cell" }
    if {![regexp -line "^skew_mean +sch +tt/27 .* FAIL" $o3]} { return "skew_mean at tt/27 did not fail" }
    if {![regexp -line {^entropy +sch +tt/27 +>= \S+ bit +.*? ([0-9.]+) bit +\S+ bit +(PASS|FAIL)} $o3 -> h1 e1]} { return "no entropy row at tt/27 for the faulted cell" }
    if {$e1 ne "FAIL"} { return "entropy at tt/27 did not fail" }
    if {$e0 eq "FAIL" && !($h1 < $h0)} { return "entropy at tt/27 failed without the fault ($h0 bit) and the fault did not lower it ($h1 bit)" }
}
done
