# The conditions the benches ran at (kit, library, corner, temperature, supply,
# release and clock edges, clock period), read back from every deck this run
# wrote, against the spec file (checks/consistency.tcl); and the check seen to
# catch one planted deck among all the real ones, one condition at a time
# (tests/cases/decks/), while a deck at the spec's conditions passes.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root checks consistency.tcl]

set S [spec::load]
set build [ng::build_dir]
lassign [cons::decks $S $build] n found

test decks_run_at_the_spec_conditions {
    puts "  $n decks read under $build"
    if {$n < 50} { return "only $n decks found: the benches did not run" }
    if {[llength $found]} { return "[llength $found] finding(s): [join [lrange $found 0 4] {; }]" }
}
test results_at_the_spec_corners {
    set r [cons::results $S ci]
    if {[llength $r]} { return [join $r {; }] }
    foreach c [dict keys [dict get $S cells]] {
        set want [llength [spec::cell_corners $S $c ci]]
        set got [llength [glob -nocomplain -directory [ng::build_dir results ci] ${c}_*_*.tcl]]
        if {$got < $want} { return "$c: $got result(s) for $want CI corners" }
    }
}

# each planted deck, written among the real ones
set pdir [file join [ng::build_dir] consistency_planted]
foreach f [lsort [glob -directory [file join $tl_root tests cases decks] *.sp]] {
    set name [file rootname [file tail $f]]
    test [expr {$name eq "good" ? "consistency_passes_a_deck_at_the_spec_conditions" : "fault_consistency_catches_$name"}] {
        set t [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] [slurp $f]]
        file delete -force $pdir
        file mkdir $pdir
        set deck [file join $pdir $name.sp]
        set fh [open $deck w]; puts -nonewline $fh $t; close $fh
        lassign [cons::decks $S $build] n2 found2
        set mine [lsearch -all -inline -glob $found2 "$deck:*"]
        file delete -force $pdir
        if {$name eq "good"} {
            if {[llength $found2]} { return "findings on a good deck: [join $found2 {; }]" }
            return
        }
        puts "  [string trim [lindex [split [lindex [split $t \n] 0] :] end]]: [join $mine {; }]"
        if {[llength $mine] != 1 || [llength $found2] != 1} {
            return "expected one finding on $deck alone, got [llength $found2]: [join $found2 {; }]"
        }
    }
}
done
