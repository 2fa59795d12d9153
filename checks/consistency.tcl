# checks/consistency.tcl -- the conditions the benches ran at, read back from
# the decks they wrote, against the spec file's values.
#
#   tclsh checks/consistency.tcl ?dir?      (default: the build tree)
#
# Every ngspice deck (*.sp) under the directory (the copies under faults/ and
# the decks of the tests, checks/ and tests/, left out) is read and each of these lines checked:
#   .lib FILE SECTION   FILE is the spec's kit and library (models.kit, models.lib:
#                       the kit's sky130.lib.spice or rastab's copy of its continuous
#                       sections, build/models/); libs.tech/ngspice only in the decks
#                       of the model-library cross-check (a directory named *ngspice*);
#                       SECTION is a process corner of the spec, or its _mm section
#   .temp T             T is one of the spec's temperatures
#   VDD vdd 0 V         V is the spec's supply
#   VS/VR/VCLK pulse    the release and clock edges: levels 0 and VDD, rise and fall
#                       the spec's clock edge, period the spec's clock period (or a
#                       single release)
# and every characterization result (build/results/<form>/<cell>_<corner>_<temp>.tcl)
# is at a corner of its form. One line per finding, naming the deck and the line;
# exit status 1 on any finding.

source [file join [file dirname [info script]] .. bench ngspice.tcl]

namespace eval cons {}

proc cons::same {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)} }

# The findings on one deck's text (a list of lines).
proc cons::deck {S deck text} {
    set out {}
    set kit [dict get $S models kit]
    set lib [dict get $S models lib]
    set procs [dict get $S corners process]
    set temps [spec::value $S corners temp]
    set vdd [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    set per [expr {1.0 / [spec::value $S clock freq]}]
    set kitlib [file join $::env(PDK_ROOT) $kit libs.tech $lib sky130.lib.spice]
    set cont [file join [ng::build_dir models] sky130A_${lib}_continuous.lib.spice]
    set xlib [file join $::env(PDK_ROOT) $kit libs.tech ngspice sky130.lib.spice]
    set xcont [file join [ng::build_dir models] sky130A_ngspice_continuous.lib.spice]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)} $line -> f sect]} {
            set ok [expr {$f eq $kitlib || [file tail $f] eq [file tail $cont]}]
            if {!$ok && [string match *ngspice* [file dirname $deck]]} {
                set ok [expr {$f eq $xlib || [file tail $f] eq [file tail $xcont]}]
            }
            if {!$ok} { lappend out "$deck: '$line': not the spec's kit $kit and library $lib" }
            regsub {_mm$} $sect {} base
            if {$base ni $procs} { lappend out "$deck: '$line': section $sect is not a corner of the spec ($procs)" }
        } elseif {[regexp -nocase {^\.temp\s+(\S+)} $line -> t]} {
            if {[lsearch -real $temps $t] < 0} { lappend out "$deck: '$line': $t C is not a temperature of the spec ($temps)" }
        } elseif {[regexp {^VDD\s+vdd\s+0\s+(?:dc\s+)?(\S+)} $line -> v]} {
            if {![string is double -strict $v] || ![same $v $vdd]} { lappend out "$deck: '$line': supply $v V, the spec's is $vdd V" }
        } elseif {[regexp {^(VS|VR|VCLK)\w*\s+\S+\s+0\s+pulse\(([^)]*)\)} $line -> kind args]} {
            lassign $args v1 v2 td tr tf pw p
            foreach v [list $v1 $v2] {
                if {!([same $v 0] || [same $v $vdd])} { lappend out "$deck: '$line': level $v V is neither 0 nor the supply $vdd V" }
            }
            foreach e [list $tr $tf] {
                if {![same $e $edge]} { lappend out "$deck: '$line': edge $e s, the spec's clock edge is $edge s" }
            }
            if {!([same $p $per] || [same $pw 1])} { lappend out "$deck: '$line': period $p s, the spec's clock period is $per s" }
        }
    }
    return $out
}

# Every deck under dir; returns {count findings}.
proc cons::decks {S dir} {
    set n 0
    set out {}
    set todo [list $dir]
    while {[llength $todo]} {
        set d [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach sub [glob -nocomplain -type d -directory $d *] {
            if {[file tail $sub] ni {faults venv tests checks}} { lappend todo $sub }
        }
        foreach f [glob -nocomplain -type f -directory $d *.sp] {
            set fh [open $f]; set t [read $fh]; close $fh
            incr n
            lappend out {*}[deck $S $f $t]
        }
    }
    list $n $out
}

# The characterization results of a form: each at one of its corners.
proc cons::results {S form} {
    set out {}
    foreach f [glob -nocomplain -directory [ng::build_dir results $form] *.tcl] {
        if {![regexp {^([a-z]+)_([a-z]+)_(-?\d+)\.tcl$} [file tail $f] -> cell corner temp]} continue
        if {![dict exists $S cells $cell]} { lappend out "$f: no cell '$cell' in the spec"; continue }
        if {[list $corner $temp] ni [spec::cell_corners $S $cell $form]} { lappend out "$f: $corner/$temp is not a corner of $cell in the $form form" }
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "consistency.tcl"} {
    set S [spec::load]
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [ng::build_dir]}]
    lassign [cons::decks $S $dir] n found
    lappend found {*}[cons::results $S ci]
    foreach f $found { puts $f }
    puts "consistency: $n decks read, [llength $found] finding(s)"
    exit [expr {[llength $found] ? 1 : 0}]
}
