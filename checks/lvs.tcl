# checks/lvs.tcl -- LVS with netgen: a layout netlist (Magic's ext2spice lvs)
# against the schematic subcircuit with its sizes from the spec.
#
#   tclsh checks/lvs.tcl <cell>|bank ?layout.spice?
#     (the layout netlist of the last build by default; the report goes to
#     build/lvs/<design>/)
#
# netgen exits 0 even on a mismatch, so the verdict comes from its report:
# pass only on "Circuits match uniquely." in its final result, with no
# "Property errors were found" and no "failed pin matching" (pins and device
# sizes both compared), and on the same port order in the layout's and the
# schematic's .subckt lines (netgen pairs pins by name, never by order). A
# netgen that exits non-zero, or a report cut short before its final result,
# fails.

source [file join [file dirname [info script]] .. bench ngspice.tcl]
source [file join [file dirname [info script]] .. bank bank.tcl]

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

# The ports of subcircuit sub in a SPICE netlist, in order ("+" continuation
# lines joined); "" when the file or the subcircuit is missing.
proc lvs::ports {file sub} {
    if {![file readable $file]} { return "" }
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $sub} {
            return [lmap p [lrange $w 2 end] { if {[string first = $p] >= 0} break; set p }]
        }
    }
    return ""
}

# The port order of the layout's subcircuit against the schematic's: netgen
# pairs pins by name, so two ports swapped in one .subckt line pass it; a
# subcircuit used by position would then be wired wrong. Returns {ok why}.
proc lvs::port_order {layout lsub schematic ssub} {
    set l [ports $layout $lsub]
    set s [ports $schematic $ssub]
    if {![llength $l]} { return [list 0 "no .subckt $lsub in [file tail $layout]"] }
    if {![llength $s]} { return [list 0 "no .subckt $ssub in [file tail $schematic]"] }
    if {$l ne $s} {
        for {set i 0} {$i < max([llength $l], [llength $s])} {incr i} {
            if {[lindex $l $i] ne [lindex $s $i]} break
        }
        return [list 0 "port order differs: layout ($l), schematic ($s); first at position [expr {$i + 1}]"]
    }
    list 1 "port order ($l) as in the schematic"
}

# netgen's verdict from its report and how it ended: {ok summary}. A pass is
# only "Circuits match uniquely." in the final result, with no property error
# and no pin-matching failure.
proc lvs::verdict {rep st} {
    if {$st ne ""} { return [list 0 "netgen $st"] }
    if {![file readable $rep]} { return [list 0 "netgen wrote no report"] }
    set fh [open $rep]; set t [read $fh]; close $fh
    if {![regexp {Final result:\s*([^\n]*(?:\n[^\n]+)?)} $t -> final]} { return [list 0 "netgen's report has no final result (cut short?)"] }
    set match [regexp {Circuits match uniquely\.} $final]
    set prop [regexp {Property errors were found|match uniquely with property errors|had property errors} $t]
    set pins [regexp -nocase {failed pin matching} $t]
    set why {}
    if {!$match} { lappend why "circuits do not match uniquely" }
    if {$prop} {
        set first [lindex [regexp -all -inline -line {^\s*[wl] circuit1:.*$} $t] 0]
        lappend why "property errors[expr {$first ne "" ? " ([string trim $first])" : ""}]"
    }
    if {$pins} { lappend why "pin matching failed" }
    set ok [expr {$match && !$prop && !$pins}]
    list $ok [expr {$ok ? "Circuits match uniquely, no property or pin errors" : [join $why {, }]}]
}

# The bank's schematic for LVS in dir: the kit's standard cells (included in
# place), the entropy cell's sub-circuit with its sizes, the bank.
proc lvs::bank_schematic {S top n dir} {
    set cs [schematic $S $top [file join $dir cell.sch.spice]]
    set fh [open $cs]; set ct [read $fh]; close $fh
    set f [file join $dir bank.sch.spice]
    set fh [open $f w]
    puts $fh "* [bank::name $top $n]: schematic for LVS (bank/bank.tcl)\n.include [bank::hd_spice]\n$ct\n[bank::netlist $S $top $n]"
    close $fh
    return $f
}

# Run netgen; returns {ok report_file summary}.
proc lvs::run {layout lsub schematic ssub dir} {
    if {[auto_execok netgen] eq ""} { ng::die "netgen not found on PATH" }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file readable $setup]} { ng::die "netgen setup not found: $setup" }
    set rep [file join $dir lvs.report]
    set log [file join $dir lvs.log]
    file delete -force $rep $log
    foreach f [list $layout $schematic] {
        if {![file readable $f]} { return [list 0 $rep "no netlist $f"] }
    }
    set st [ng::run_tool $log netgen -batch lvs "$layout $lsub" "$schematic $ssub" $setup $rep]
    lassign [verdict $rep $st] ok msg
    list $ok $rep $msg
}

# LVS in full: netgen's verdict and the port order. Returns {ok report summary}.
proc lvs::check {layout lsub schematic ssub dir} {
    lassign [run $layout $lsub $schematic $ssub $dir] ok rep msg
    lassign [port_order $layout $lsub $schematic $ssub] pok pmsg
    if {!$pok} {
        set msg [expr {$ok ? $pmsg : "$msg; $pmsg"}]
        set ok 0
    }
    list $ok $rep $msg
}

if {[info exists argv0] && [file tail $argv0] eq "lvs.tcl"} {
    set S [spec::load]
    set design [lindex $argv 0]
    if {$design eq "bank"} {
        set top [dict get $S bank topology]
        set n [spec::value $S bank N]
        set sub [bank::name $top $n]
        set dir [ng::build_dir lvs bank]
        set lay [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join [ng::build_dir bank_layout] $sub.lvs.spice]}]
        set sch [lvs::bank_schematic $S $top $n $dir]
    } else {
        if {![dict exists $S cells $design]} { ng::die "no cell '$design' in the spec" }
        set sub [dict get $S cells $design subckt]
        set dir [ng::build_dir lvs $design]
        set lay [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join [ng::build_dir layout $design] $sub.lvs.spice]}]
        set sch [lvs::schematic $S $design [file join $dir $sub.sch.spice]]
    }
    if {![file readable $lay]} { ng::die "no layout netlist $lay (run 'make layout' or 'make bank')" }
    lassign [lvs::check $lay $sub $sch $sub $dir] ok rep msg
    puts "LVS $design: [expr {$ok ? "PASS" : "FAIL"}]: $msg ($rep)"
    exit [expr {!$ok}]
}
