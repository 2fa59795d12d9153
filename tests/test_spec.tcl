# The spec loader: the real spec loads; every bad spec in tests/cases/spec/ (one file per kind)
# stops with one line naming the file and the key, exit status non-zero.
source [file join [file dirname [info script]] testlib.tcl]

set loader [file join $tl_root spec spec.tcl]
set tclsh [info nameofexecutable]

test spec_loads {
    lassign [run_cmd $tclsh $loader] st out
    if {$st != 0 || ![string match "spec ok:*" $out]} { return "status $st: $out" }
}

set cases {}
foreach f [lsort [glob -directory [file join $tl_root tests cases spec] *.tcl]] {
    set c [spec::read_dict $f]
    lappend cases [file rootname [file tail $f]] [dict get $c edit] [dict get $c key] [dict get $c expect]
}
set base [spec::read_dict [spec::default_file]]
set dir [file join $tl_root build tests spec_cases]
file mkdir $dir
foreach {name edit key expect} $cases {
    test bad_spec_$name {
        set d $base
        eval $edit
        set f [file join $dir $name.tcl]
        set fh [open $f w]; puts $fh $d; close $fh
        lassign [run_cmd $tclsh $loader $f] st out
        set lines [split [string trim $out] \n]
        set want "spec error: $f: $key: *$expect*"
        if {$st == 0} { return "accepted a bad spec: $out" }
        if {[llength $lines] != 1} { return "expected one line, got [llength $lines]: $out" }
        if {![string match $want $out]} { return "message '$out' does not match '$want'" }
    }
}
done
