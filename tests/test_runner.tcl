# The test runner (tests/run.tcl) on fixture test files (tests/cases/runner/):
# a listed miss that fails is counted apart and does not fail the run; every
# other failure does: an unlisted failure, a skip (listed or not), a file that
# crashes or reports nothing, a listed test that passes or does not run, a list
# of misses that is garbled or gives no reason. The unmet list prints a
# recorded miss with what it shows and why.
source [file join [file dirname [info script]] testlib.tcl]

set tclsh [info nameofexecutable]
set runner [file join $tl_root tests run.tcl]
set fx [file join $tl_root tests cases runner]
set rdir [file join $tl_root build tests runner]

# Run the runner on fixture files with a list of misses; returns {status out}.
proc run_fixtures {tag misses files} {
    global tclsh runner fx rdir
    file delete -force [file join $rdir $tag]
    file mkdir [file join $rdir $tag]
    run_cmd env RASTAB_BUILD=[file join $rdir $tag] RASTAB_MISSES=[file join $fx $misses] RASTAB_JOBS=2 \
        $tclsh $runner {*}[lmap f $files { file join $fx $f }]
}

# {name misses files status passed failed misses-counted must-print}
set cases {
    listed_miss_does_not_fail  misses_one.tcl     {t_pass.tcl t_fail_listed.tcl}    0 1 0 1 {MISS runner_fixture_listed}
    unlisted_failure_fails     misses_one.tcl     {t_pass.tcl t_fail_listed.tcl t_fail_unlisted.tcl} 1 1 1 1 {FAIL runner_fixture_unlisted}
    skip_fails                 misses_one.tcl     {t_fail_listed.tcl t_skip.tcl}    1 0 1 1 {SKIP runner_fixture_skipped}
    listed_skip_fails          misses_skipped.tcl {t_pass.tcl t_skip.tcl}          1 1 1 0 {listed as a miss}
    crash_fails                misses_one.tcl     {t_fail_listed.tcl t_crash.tcl}   1 1 1 1 {exited with status}
    silent_file_fails          misses_one.tcl     {t_fail_listed.tcl t_silent.tcl}  1 0 1 1 {no test result}
    listed_pass_fails          misses_passing.tcl {t_pass.tcl}                     1 0 1 0 {take it off the list}
    listed_absent_fails        misses_absent.tcl  {t_pass.tcl t_fail_listed.tcl}   1 1 1 1 {no test of this name ran}
    garbled_list_fails         misses_garbled.tcl {t_pass.tcl}                     1 1 1 0 {misses_list_read}
    list_without_reason_fails  misses_no_why.tcl  {t_pass.tcl}                     1 1 1 0 {no 'why'}
}
foreach {name misses files want np nf nm print} $cases {
    test runner_$name {
        lassign [run_fixtures $name $misses $files] st out
        set last [lindex [split [string trim $out] \n] end]
        puts "  $last; [lindex [regexp -inline -line {^\d+ listed miss.*$} $out] 0]"
        if {![regexp {^(\d+) passed, (\d+) failed$} $last -> p f]} { return "the run does not end with 'N passed, N failed': $last" }
        if {$st != $want} { return "status $st, expected $want" }
        if {$p != $np || $f != $nf} { return "$p passed, $f failed; expected $np passed, $nf failed" }
        if {![regexp -line "^(\\d+) listed miss" $out -> m] || $m != $nm} { return "misses counted: [expr {[info exists m] ? $m : "none"}], expected $nm" }
        if {[string first $print $out] < 0} { return "the run does not print '$print'" }
    }
}

# The unmet list prints a recorded miss with what it shows and why, and the
# committed list's section of misses is compared like every other entry.
test unmet_list_prints_a_listed_miss {
    set d [file join $rdir unmet]
    file delete -force $d; file mkdir $d
    set rec [file join $d results.txt]
    set fh [open $rec w]; puts $fh "PASS runner_fixture_pass\nMISS runner_fixture_listed"; close $fh
    lassign [run_cmd env RASTAB_MISSES=[file join $fx misses_one.tcl] $tclsh [file join $tl_root checks unmet.tcl] \
        -record $rec -write [file join $d unmet.md]] st out
    if {$st != 0} { return "status $st: $out" }
    set line [lindex [regexp -inline -line {^  miss runner_fixture_listed.*$} $out] 0]
    puts "  $line"
    if {$line eq "" || [string first "the fixture returns a planted message" $line] < 0 || [string first "fails by design" $line] < 0} {
        return "no miss line with what it shows and why: $out"
    }
    set md [slurp [file join $d unmet.md]]
    if {![regexp -line {^\| runner_fixture_listed \| the fixture returns a planted message \| .*fails by design \|$} $md]} { return "the markdown list has no row of the miss" }
    # the committed list without that row differs from this run
    regsub -line {^\| runner_fixture_listed .*$\n} $md "" md0
    set f0 [file join $d unmet_without_miss.md]
    set fh [open $f0 w]; puts -nonewline $fh $md0; close $fh
    lassign [run_cmd env RASTAB_MISSES=[file join $fx misses_one.tcl] $tclsh [file join $tl_root checks unmet.tcl] \
        -record $rec -compare $f0] st2 out2
    if {$st2 == 0 || [string first "in this run, not in the committed list: miss runner_fixture_listed" $out2] < 0} { return "a committed list without the miss was accepted ($st2)" }
}
done
