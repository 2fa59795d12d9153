# tests/run.tcl -- run every tests/test_*.tcl (or the ones named), each in its
# own tclsh, as many at a time as there are cores (RASTAB_JOBS or nproc; the
# files use separate build directories), print each file's result lines in
# order with its time, write the fault report and the record of every test
# (build/tests/results.txt), print the unmet list (checks/unmet.tcl, compared
# with the committed docs/unmet.md as one more test), and end with
#   N passed, N failed
# Nothing is skipped: a test that does not pass fails, except a test listed in
# tests/misses.tcl (RASTAB_MISSES), which fails as a miss: counted apart,
# recorded MISS and printed in the unmet list with what it shows and why. A
# listed test that passes, is skipped or does not run fails the run, as does a
# list that cannot be read. Exit status is non-zero when a test failed.
set here [file dirname [file normalize [info script]]]
source [file join $here .. checks unmet.tcl]
set files [lsort [glob -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files [lmap a $argv { file normalize $a }]
}
set jobs [expr {[info exists ::env(RASTAB_JOBS)] && [string is integer -strict $::env(RASTAB_JOBS)] ? $::env(RASTAB_JOBS) : 0}]
if {$jobs <= 0 && [catch {exec nproc} jobs]} { set jobs 2 }
set t0 [clock seconds]

# start file i; its output is gathered in out($i), its end noted in rc($i)
proc start {i} {
    global files out started
    set fh [open "|[list [info nameofexecutable] [lindex $files $i]] 2>@1" r]
    fconfigure $fh -blocking 0
    set out($i) ""
    set started($i) [clock milliseconds]
    fileevent $fh readable [list gather $fh $i]
}
proc gather {fh i} {
    global out rc took started
    append out($i) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set st [catch {close $fh} msg opts]
    set rc($i) [expr {$st && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set took($i) [expr {([clock milliseconds] - $started($i)) / 1000.0}]
    incr ::finished
}

set pass 0; set fail 0; set miss 0
set record {}
set seen_names {}
# the listed misses; a list that cannot be read fails the run
if {[catch {unmet::misses} misses]} {
    puts "FAIL misses_list_read: $misses"
    set misses [dict create]
    incr fail
}
# the fault report: every planted-fault test, whether its check caught the
# fault, and what the check printed (the "|" lines the test wrote before it)
set faults {}
proc report {i} {
    global files out rc took pass fail miss faults misses seen_names
    set f [lindex $files $i]
    set name [file rootname [file tail $f]]
    puts "== $name"
    set seen 0
    set said {}
    foreach line [split $out($i) \n] {
        if {[regexp {^(PASS|FAIL|SKIP) (\S+)} $line -> kind tname]} {
            set tname [string trimright $tname :]
            incr seen
            lappend seen_names $tname
            set listed [dict exists $misses $tname]
            if {$listed && $kind eq "FAIL"} {
                incr miss
                lappend ::record "MISS $tname"
                puts "  MISS $tname (listed in [unmet::misses_file]: [dict get $misses $tname why]): [string range $line 5 end]"
            } elseif {$listed} {
                incr fail
                lappend ::record "FAIL $tname"
                puts "  FAIL $tname: listed as a miss in [unmet::misses_file] but $kind: [expr {$kind eq "PASS" ? "take it off the list" : "a listed test must run"}]"
            } else {
                switch $kind { PASS { incr pass } default { incr fail } }
                lappend ::record "[expr {$kind eq "PASS" ? "PASS" : "FAIL"}] $tname"
                puts "  $line"
            }
            if {[string match *fault* $tname] || [string match *catch* $tname] || [string match gate_* $tname]} { lappend faults [list $name $tname $kind $said] }
            set said {}
        } elseif {[string trim $line] ne ""} {
            puts "  | $line"
            lappend said [string trim $line]
        }
    }
    if {$rc($i)} {
        puts "  FAIL $name: the test file exited with status $rc($i)"
        incr fail
    } elseif {$seen == 0} {
        puts "  FAIL $name: no test result"
        incr fail
    }
    puts [format "  (%s: %.0f s)" $name $took($i)]
    flush stdout
}

# the longest files start first (the cores stay busy to the end); results are
# printed in the sorted order
set long {test_entropy test_characterization test_spec_check test_bank_layout test_layout}
set order {}
foreach l $long {
    set i [lsearch -exact [lmap f $files { file rootname [file tail $f] }] $l]
    if {$i >= 0} { lappend order $i }
}
for {set i 0} {$i < [llength $files]} {incr i} { if {$i ni $order} { lappend order $i } }

set finished 0
set next 0
set shown 0
set n [llength $files]
while {$shown < $n} {
    while {$next < $n && $next - $finished < $jobs} { start [lindex $order $next]; incr next }
    vwait finished
    # print every finished file at the head of the order
    while {$shown < $n && [info exists rc($shown)]} { report $shown; incr shown }
}

# a listed miss that no test file reported
dict for {name m} $misses {
    if {$name ni $seen_names} {
        puts "FAIL $name: listed as a miss in [unmet::misses_file] but no test of this name ran"
        lappend record "FAIL $name"
        incr fail
    }
}

# the fault report (build/tests/fault_report.md)
set b [expr {[info exists ::env(RASTAB_BUILD)] ? $::env(RASTAB_BUILD) : [file join $here .. build]}]
file mkdir [file join $b tests]
set fr [file join $b tests fault_report.md]
set fh [open $fr w]
puts $fh "# Planted faults\n\nEach fault is applied to a copy in build/faults, never to the sources. Caught = the test passed.\n"
puts $fh "| test file | fault test | caught | what the check printed |\n|---|---|---|---|"
set caught 0
foreach f $faults {
    lassign $f file tname kind said
    if {$kind eq "PASS"} { incr caught }
    puts $fh "| $file | $tname | [dict get {PASS yes FAIL NO SKIP NO} $kind] | [string map {| /} [join $said {; }]] |"
}
close $fh
puts "fault report: [llength $faults] planted faults, $caught caught ($fr)"

# the record of this run, then the unmet list from it (a full run only: a run
# of some files leaves the record of the last full run alone)
if {![llength $argv]} {
    set rf [file join $b tests results.txt]
    set fh [open $rf.tmp w]; puts $fh [join $record \n]; close $fh
    file rename -force $rf.tmp $rf
    set root [file normalize [file join $here ..]]
    set st [catch {exec [info nameofexecutable] [file join $root checks unmet.tcl] -record $rf \
        -compare [file join $root docs unmet.md] 2>@1} uo]
    regsub {\n?child process exited abnormally$} $uo {} uo
    puts $uo
    if {$st} { puts "FAIL unmet_list_matches_docs"; incr fail } else { puts "PASS unmet_list_matches_docs"; incr pass }
}
puts [format "total time %d s" [expr {[clock seconds] - $t0}]]
puts "$miss listed miss[expr {$miss == 1 ? "" : "es"}] (failing tests listed in [unmet::misses_file], in the unmet list)"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
