# The spec check: every row of the specification is reported with its text and
# a measurement (a row without one fails the check); the verdict is seen on
# planted figures just past and just inside every limit, on each side, and at
# one corner of a row held over several (tests/cases/spec_figures.tcl); and a
# planted fault (the NOR's input pull-down doubled in width, characterized anew
# in its own build tree) makes the skew_mean and entropy rows fail.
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
test misspelt_option_refused {
    lassign [run_cmd $tclsh $checker -frm ci] s1 o1
    if {$s1 == 0 || ![string match "*unknown option '-frm'*" $o1]} { return "status $s1: $o1" }
}

# The gate on planted figures: the measured list with the case's edits.
set measured [sc::measure $S ci]
set N [spec::value $S bank N]
foreach {name edits expect} [source [file join $tl_root tests cases spec_figures.tcl]] {
    test gate_spec_$name {
        set m $measured
        foreach e $edits {
            lassign $e row view corner vexpr
            set L [dict get $S limits $row limit]
            set v [expr [string map [list L $L N $N] $vexpr]]
            set hit 0
            set m [lmap x $m {
                lassign $x r vw ct
                set c [expr {[llength $ct] ? [join $ct /] : "-"}]
                if {$r eq $row && $vw eq $view && ($corner eq "*" || $corner eq $c)} {
                    incr hit
                    lset x 3 $v
                }
                set x
            }]
            if {!$hit} { return "no measured figure $row $view $corner to plant" }
        }
        lassign [sc::verdicts $S $m] fails missing lines rows
        foreach x $expect {
            lassign $x row view corner want
            set found 0
            foreach r $rows l [lrange $lines 1 end] {
                set c [expr {[dict get $r corner] eq "" ? "-" : [dict get $r corner]}]
                if {[dict get $r row] ne $row || [dict get $r view] ne $view || !($corner eq "*" || $corner eq $c)} continue
                incr found
                if {[dict get $r status] ne $want} { return "$row $view $c: [dict get $r status], expected $want: $l" }
                if {$want ne "PASS" && ![regexp "^$row +$view +[expr {$c eq "-" ? "" : $c}]" $l]} { return "the line does not name $row $view $c: $l" }
                if {$want ne "PASS"} { puts "  $l" }
            }
            if {!$found} { return "no verdict on $row $view $corner" }
        }
    }
}

# The schematic entropy row at tt/27 C of a spec-check output: its measured
# figure (bit) and its status, into the caller's variables hv and sv.
proc entropy_tt27 {text hv sv} {
    upvar 1 $hv h $sv st
    regexp -line {^entropy +sch +tt/27 +>= \S+ bit +.*? ([-0-9.eE+]+) bit +\S+ bit +(PASS|FAIL)} $text -> h st
}

# Planted fault: NOR input pull-down (XNA1) doubled, in its own build tree (20
# Monte Carlo samples: the fault moves the mean by about two Sigma).
test fault_pulldown_doubled_fails_skew_and_entropy {
    set top [dict get $S bank topology]
    if {$top ne "nor"} { return "the bank topology is $top: this fault is planted in the NOR cell" }
    # the control: without the fault skew_mean passes; entropy passes, or (a
    # design that misses the row already) the fault must lower its figure
    if {![regexp -line "^skew_mean +sch +tt/27 .* PASS" $out]} { return "skew_mean at tt/27 does not pass without the fault: the fault test proves nothing" }
    if {![entropy_tt27 $out h0 e0]} { return "no entropy row at tt/27" }
    set froot [file join [faults::dir] spec_pulldown]
    file mkdir $froot
    if {![file exists [file join $froot venv]]} {
        file link -symbolic [file join $froot venv] [file join [ng::build_dir] venv]
    }
    set F [faults::resize $S nor XNA1 2]
    set fenv [list RASTAB_BUILD=$froot RASTAB_SPEC=[dict get $F _file]]
    lassign [run_cmd env {*}$fenv $tclsh [file join $tl_root bench characterize.tcl] -one "nor tt 27" -form ci -predict 0 -samples 20] s1 o1
    if {$s1 != 0} { return "characterization of the faulted cell failed: [lindex [split $o1 \n] end]" }
    puts "  faulted: [lindex [split $o1 \n] end]"
    lassign [run_cmd env {*}$fenv $tclsh [file join $tl_root bench entropy.tcl] -form ci] s2 o2
    if {$s2 != 0} { return "entropy model on the faulted cell failed: $o2" }
    lassign [run_cmd env {*}$fenv $tclsh $checker -form ci] s3 o3
    set lines [regexp -all -inline -line {^(?:skew_mean|entropy) +sch +tt/27 .*$} $o3]
    foreach l $lines { puts "  $l" }
    if {![regexp -line "^skew_mean +sch +tt/27 .* FAIL" $o3]} { return "skew_mean at tt/27 did not fail" }
    if {![entropy_tt27 $o3 h1 e1]} { return "no entropy row at tt/27 for the faulted cell" }
    if {$e1 ne "FAIL"} { return "entropy at tt/27 did not fail" }
    if {$e0 eq "FAIL" && !($h1 < $h0)} { return "entropy at tt/27 failed without the fault ($h0 bit) and the fault did not lower it ($h1 bit)" }
}
done
