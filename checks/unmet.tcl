# checks/unmet.tcl -- the unmet list: every figure of the specification not yet
# met, every row view the specification asks for that is not yet measured, and
# every deliverable of the manifest not yet built.
#
#   tclsh checks/unmet.tcl ?-form ci? ?-record FILE? ?-write FILE? ?-compare FILE?
#
# Figures come from the spec check (checks/spec_check.tcl) on the results under
# build/. A manifest item is built when all its evidence holds (spec/rastab.tcl,
# manifest): each {test NAME} passed in the record of the test run (lines
# "PASS name" / "FAIL name" / "MISS name", build/tests/results.txt, written by
# tests/run.tcl; MISS: a failing test listed in tests/misses.tcl, printed here
# with what it shows and why),
# each {row ROW VIEW} was measured by the spec check, each {file PATH} exists.
# -write writes the list as markdown (docs/unmet.md); -compare reads such a file
# and reports every entry whose presence or status differs from this run's (the
# measured figures may move with the design; the entries and their status may
# not move without the committed list being regenerated). Exit status: 0, or 1
# when -compare finds a difference.

source [file join [file dirname [info script]] spec_check.tcl]

namespace eval unmet {
    # the spec's view names against the spec check's
    variable views {schematic {sch} extracted {ext array} layout {lay}}
}

# The record of a test run: dict name -> PASS|FAIL|MISS.
proc unmet::record {f} {
    set r [dict create]
    if {![file readable $f]} { return $r }
    set fh [open $f]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        if {[regexp {^(PASS|FAIL|MISS) (\S+)} $line -> kind name]} { dict set r $name $kind }
    }
    return $r
}

# The list of tests that fail and cannot be fixed now (tests/misses.tcl, or
# RASTAB_MISSES): dict name -> {shows ... why ...}. Raises an error on a list
# that cannot be read whole.
proc unmet::misses_file {} {
    expr {[info exists ::env(RASTAB_MISSES)] && $::env(RASTAB_MISSES) ne "" ? $::env(RASTAB_MISSES) : [file join $::spec::root tests misses.tcl]}
}
proc unmet::misses {{f ""}} {
    if {$f eq ""} { set f [misses_file] }
    if {![file readable $f]} { error "$f: no list of misses" }
    set fh [open $f]; set t [read $fh]; close $fh
    set d [spec::uncomment $t]
    if {[catch {dict size $d}]} { error "$f: not a list of name {shows ... why ...}" }
    dict for {name m} $d {
        if {![regexp {^\S+$} $name]} { error "$f: '$name' is not a test name" }
        if {[catch {dict size $m}]} { error "$f: $name: not a dict {shows ... why ...}" }
        foreach k {shows why} {
            if {![dict exists $m $k] || [string trim [dict get $m $k]] eq ""} { error "$f: $name: no '$k'" }
        }
        if {[dict size $m] != 2} { error "$f: $name: keys other than shows and why" }
    }
    return $d
}

# Entries: one dict per line (kind figure|view|item, key, text).
proc unmet::entries {S form rec} {
    variable views
    lassign [sc::report $S $form] fails missing lines rows
    set out {}
    set seen [dict create]
    foreach r $rows {
        dict set seen [dict get $r row]/[dict get $r view] 1
        if {[dict get $r status] eq "PASS"} continue
        set key "figure [dict get $r row] [dict get $r view] [dict get $r corner] [dict get $r status]"
        lappend out [dict create kind figure key $key row [dict get $r row] view [dict get $r view] \
            corner [dict get $r corner] limit [dict get $r limit] best [dict get $r measured] \
            status [expr {[dict get $r status] eq "NONE" ? "not measured" : "not met"}] note [dict get $r note]]
    }
    # row views the specification names that the check does not measure yet
    dict for {row spec} [dict get $S limits] {
        foreach v [dict get $spec where views] {
            set ok 0
            foreach cv [dict get $views $v] { if {[dict exists $seen $row/$cv]} { set ok 1 } }
            if {!$ok} {
                lappend out [dict create kind view key "view $row $v" row $row view $v \
                    status "not built" note "the $v view of this row is not measured yet"]
            }
        }
    }
    # tests that failed and are listed as misses (tests/misses.tcl)
    set ml [misses]
    dict for {name kind} $rec {
        if {$kind ne "MISS"} continue
        set m [expr {[dict exists $ml $name] ? [dict get $ml $name] : {shows "-" why "not in the list of misses"}}]
        lappend out [dict create kind miss key "miss $name" name $name shows [dict get $m shows] why [dict get $m why] \
            status "failing test"]
    }
    # manifest items
    dict for {id item} [dict get $S manifest] {
        set miss {}
        set ev [dict get $item evidence]
        if {[llength $ev] == 0} { lappend miss "not started" }
        foreach e $ev {
            switch -- [lindex $e 0] {
                test {
                    set pat [lindex $e 1]
                    set hit [dict filter $rec key $pat]
                    if {[dict size $hit] == 0} {
                        lappend miss "no test $pat ran"
                    } elseif {[llength [lsearch -all -exact [dict values $hit] FAIL]]} {
                        lappend miss "test $pat failed"
                    } elseif {[llength [lsearch -all -exact [dict values $hit] MISS]]} {
                        lappend miss "test $pat failed (a listed miss)"
                    }
                }
                row {
                    lassign $e - row view
                    if {![dict exists $seen $row/$view]} { lappend miss "row $row ($view) not in the check" }
                    foreach r $rows {
                        if {[dict get $r row] eq $row && [dict get $r view] eq $view && [dict get $r status] eq "NONE"} {
                            lappend miss "row $row ($view) [dict get $r corner] not measured"
                        }
                    }
                }
                file {
                    if {![file exists [file join $::spec::root [lindex $e 1]]]} { lappend miss "no file [lindex $e 1]" }
                }
            }
        }
        if {[llength $miss]} {
            lappend out [dict create kind item key "item $id" id $id what [dict get $item what] \
                status "not built" note [join $miss {; }]]
        }
    }
    return $out
}

proc unmet::text {entries} {
    set L [list "unmet list: [llength $entries] entr[expr {[llength $entries] == 1 ? "y" : "ies"}]"]
    foreach e $entries {
        switch [dict get $e kind] {
            figure {
                lappend L [format "  %-14s %-5s %-8s %-18s best %-14s %s" [dict get $e row] [dict get $e view] \
                    [dict get $e corner] [dict get $e limit] [dict get $e best] [dict get $e status]]
            }
            view { lappend L [format "  %-14s %-14s %s" [dict get $e row] [dict get $e view] "not measured in this view yet"] }
            item { lappend L [format "  %-20s %s: %s" [dict get $e id] [dict get $e what] [dict get $e note]] }
            miss { lappend L [format "  miss %s: shows %s; why: %s" [dict get $e name] [dict get $e shows] [dict get $e why]] }
        }
    }
    join $L \n
}

proc unmet::markdown {S form entries} {
    set L [list "# The unmet list" "" \
        "Written by \`make unmet\` (checks/unmet.tcl, form $form) from a run of \`make test\`; a test compares" \
        "this file's entries and their status with each run's. The list is empty only when every row of the" \
        "specification is built and met and every deliverable of the manifest (spec/rastab.tcl) is built." ""]
    set figs [lmap e $entries { expr {[dict get $e kind] eq "figure" ? $e : [continue]} }]
    set vws [lmap e $entries { expr {[dict get $e kind] eq "view" ? $e : [continue]} }]
    set its [lmap e $entries { expr {[dict get $e kind] eq "item" ? $e : [continue]} }]
    set mss [lmap e $entries { expr {[dict get $e kind] eq "miss" ? $e : [continue]} }]
    lappend L "## Figures not met" "" "| row | view | corner | limit | best so far | status | note |" "|---|---|---|---|---|---|---|"
    foreach e $figs {
        lappend L "| [dict get $e row] | [dict get $e view] | [dict get $e corner] | [dict get $e limit] | [dict get $e best] | [dict get $e status] | [string map {| /} [dict get $e note]] |"
    }
    lappend L "" "## Row views not measured" "" "| row | view | status |" "|---|---|---|"
    foreach e $vws { lappend L "| [dict get $e row] | [dict get $e view] | [dict get $e status] |" }
    lappend L "" "## Deliverables not built" "" "| item | what | status | missing |" "|---|---|---|---|"
    foreach e $its { lappend L "| [dict get $e id] | [dict get $e what] | [dict get $e status] | [string map {| /} [dict get $e note]] |" }
    lappend L "" "## Tests listed as misses" "" "Tests that fail and cannot be fixed now (tests/misses.tcl): they stay in, and the run counts them here." \
        "" "| test | what it shows | why |" "|---|---|---|"
    foreach e $mss { lappend L "| [dict get $e name] | [string map {| /} [dict get $e shows]] | [string map {| /} [dict get $e why]] |" }
    lappend L ""
    join $L \n
}

# The keys of a committed markdown list: figure rows and item ids with status.
proc unmet::keys_of_markdown {text} {
    set keys {}
    set sect ""
    foreach line [split $text \n] {
        if {[regexp {^## (.*)} $line -> sect]} continue
        if {![regexp {^\| } $line] || [regexp {^\|---} $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] { string trim $c }]
        switch -glob -- $sect {
            Figures* {
                if {[lindex $cells 0] eq "row"} continue
                lassign $cells row view corner - - status
                lappend keys "figure $row $view $corner [expr {$status eq "not measured" ? "NONE" : "FAIL"}]"
            }
            Row* {
                if {[lindex $cells 0] eq "row"} continue
                lappend keys "view [lindex $cells 0] [lindex $cells 1]"
            }
            Deliverables* {
                if {[lindex $cells 0] eq "item"} continue
                lappend keys "item [lindex $cells 0]"
            }
            Tests* {
                if {[lindex $cells 0] eq "test"} continue
                lappend keys "miss [lindex $cells 0]"
            }
        }
    }
    return $keys
}

# Differences between this run's entries and a committed list: a list of lines.
proc unmet::compare {entries text} {
    set now [lmap e $entries { dict get $e key }]
    set then [keys_of_markdown $text]
    set diff {}
    foreach k $now { if {$k ni $then} { lappend diff "in this run, not in the committed list: $k" } }
    foreach k $then { if {$k ni $now} { lappend diff "in the committed list, not in this run: $k" } }
    return $diff
}

if {[info exists argv0] && [file tail $argv0] eq "unmet.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create form ci record [file join [ng::build_dir tests] results.txt] write "" compare ""] $argv]
    set entries [unmet::entries $S [dict get $o form] [unmet::record [dict get $o record]]]
    puts [unmet::text $entries]
    set rc 0
    if {[dict get $o write] ne ""} {
        set f [dict get $o write]
        set fh [open $f.tmp w]; puts -nonewline $fh [unmet::markdown $S [dict get $o form] $entries]; close $fh
        file rename -force $f.tmp $f
        puts "wrote $f"
    }
    if {[dict get $o compare] ne ""} {
        set f [dict get $o compare]
        if {![file readable $f]} { puts "no committed unmet list $f"; exit 1 }
        set fh [open $f]; set t [read $fh]; close $fh
        set diff [unmet::compare $entries $t]
        foreach d $diff { puts "  $d" }
        if {[llength $diff]} { puts "the unmet list differs from $f (make unmet rewrites it)"; set rc 1 } else { puts "the unmet list matches $f" }
    }
    exit $rc
}
