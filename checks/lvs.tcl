# checks/lvs.tcl -- LVS with netgen: a layout netlist (Magic's ext2spice lvs)
# against the schematic subcircuit with its sizes from the spec.
#
#   tclsh checks/lvs.tcl <cell> ?layout.spice?
#
# netgen exits 0 even on a mismatch, so the verdict comes from its report:
# pass only on "Circuits match uniquely." with no "Property errors were found"
# and no "failed pin matching" (pins and device sizes both compared).

source [file join [file dirname [info script]] .. bench ngspice.tcl]

namespace eval lvs {}

# The schematic netlist with every {expression} of spec sizes evaluated.
proc lvs::schematic {S cell out} {
    set c [dict get $S cells $cell]
    set fh [open [file join $spec::root [dict get $c file]]]; set t [read $fh]; close $fh
    set vars [dict create]
    dict for {name cc} [dict get $S cells] {
        dict for {k s} [dict get $cc sizes] { dict set vars ${name}_$k [dict get $s value] }
    }
    # longest names first, so that no name is replaced inside a longer one
    set map {}
    foreach k [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $vars]] {
        lappend map $k [dict get $vars $k]
    }
    set res {}
    foreach line [split $t \n] {
        while {[regexp {\{([^{}]*)\}} $line -> e]} {
            set line [string map [list "{$e}" [format %.6g [expr [string map $map $e]]]] $line]
        }
        lappend res $line
    }
    set fh [open $out w]; puts $fh [join $res \n]; close $fh
    return $out
}

# Run netgen; returns {ok report_file summary}.
proc lvs::run {layout lsub schematic ssub dir} {
    if {[auto_execok netgen] eq ""} { ng::die "netgen not found on PATH" }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file readable $setup]} { ng::die "netgen setup not found: $setup" }
    set rep [file join $dir lvs.report]
    set log [file join $dir lvs.log]
    catch {exec netgen -batch lvs "$layout $lsub" "$schematic $ssub" $setup $rep >$log 2>@1}
    if {![file readable $rep]} { ng::die "netgen wrote no report for $layout (see $log)" }
    set fh [open $rep]; set t [read $fh]; close $fh
    set match [regexp {Circuits match uniquely\.} $t]
    set prop [regexp {Property errors were found|match uniquely with property errors|had property errors} $t]
    set pins [regexp -nocase {failed pin matching} $t]
    set ok [expr {$match && !$prop && !$pins}]
    set why {}
    if {!$match} { lappend why "circuits do not match uniquely" }
    if {$prop} { lappend why "property errors" }
    if {$pins} { lappend why "pin matching failed" }
    list $ok $rep [expr {$ok ? "Circuits match uniquely, no property or pin errors" : [join $why {, }]}]
}

if {[info exists argv0] && [file tail $argv0] eq "lvs.tcl"} {
    set S [spec::load]
    set cell [lindex $argv 0]
    if {![dict exists $S cells $cell]} { ng::die "no cell '$cell' in the spec" }
    set sub [dict get $S cells $cell subckt]
    set dir [ng::build_dir layout $cell]
    set lay [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $dir $sub.lvs.spice]}]
    if {![file readable $lay]} { ng::die "no layout netlist $lay (run 'make layout')" }
    set sch [lvs::schematic $S $cell [file join $dir $sub.sch.spice]]
    lassign [lvs::run $lay $sub $sch $sub $dir] ok rep msg
    puts "LVS $cell: [expr {$ok ? "PASS" : "FAIL"}]: $msg ($rep)"
    exit [expr {!$ok}]
}
