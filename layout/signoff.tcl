# layout/signoff.tcl -- the sign-off verdicts of the cell layouts that the last
# run of layout/layout.tcl wrote (build/results/layout/<cell>.tcl; every run
# removes the earlier results first), one gate at a time.
#
#   tclsh layout/signoff.tcl drc|lvs|pex ?cell ...?     (every cell of the spec by default)
#
#   drc  Magic drc(full) on the drawing and on the GDS read back, KLayout
#        sky130A_mr.drc (feol, beol, offgrid) on the GDS: zero errors each
#   lvs  netgen on the GDS's netlist: a unique match with no property error and
#        no pin failure, and the schematic's port order
#   pex  the R+C netlist of the GDS (resistors and capacitors) and the extracted
#        cell's balance skew at its CI corners (layout/skew.tcl)
#
# One line per cell, "<cell> <gate> PASS|FAIL <reason>"; a cell without
# results, or whose results lack the gate, fails. Exit status 1 when any fails.

source [file join [file dirname [info script]] .. bench ngspice.tcl]

# The verdict of one gate for one cell from a results file: {ok line}.
proc signoff_line {S c f step} {
    if {![file readable $f]} { return [list 0 "no layout results [file tail $f]: the layout run did not finish this cell"] }
    set fh [open $f]; set r [read $fh]; close $fh
    if {[catch {dict size $r}] || ![dict exists $r complete]} { return [list 0 "the layout results [file tail $f] are cut short"] }
    set gates [expr {$step eq "pex" ? {pex skew} : [list $step]}]
    set ok 1; set why {}
    foreach g $gates {
        if {![dict exists $r gates $g]} { set ok 0; lappend why "no $g verdict in the results"; continue }
        lassign [dict get $r gates $g] gok gwhy
        if {!$gok} { set ok 0; lappend why "$g: $gwhy" }
    }
    if {!$ok} { return [list 0 [join $why {; }]] }
    switch $step {
        drc {
            set line [format "Magic drc(full) %d on the drawing, %d on the GDS read back; KLayout sky130A_mr (feol beol offgrid) %d" \
                [dict get $r magic_drc] [dict get $r magic_drc_gds] [dict get $r klayout_drc]]
        }
        lvs { set line "[dict get $r lvs_message] (netlist of the GDS read back; port order as the schematic's)" }
        pex {
            set parts {}
            foreach ct [spec::cell_corners $S $c ci] {
                if {![dict exists $r extracted_skew $ct]} { return [list 0 "no extracted balance skew at [join $ct /]"] }
                lappend parts [format "%s %.1f fs" [join $ct /] [expr {[dict get $r extracted_skew $ct] * 1e15}]]
            }
            set line "R+C netlist of the GDS ([dict get $r pex_message]); extracted balance skew: [join $parts {, }]"
        }
    }
    list 1 $line
}

if {[info exists argv0] && [file tail $argv0] eq "signoff.tcl"} {
    set S [spec::load]
    set step [lindex $argv 0]
    if {$step ni {drc lvs pex}} { ng::die "usage: tclsh layout/signoff.tcl drc|lvs|pex ?cell ...?" }
    set cells [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : [dict keys [dict get $S cells]]}]
    set fail 0
    foreach c $cells {
        if {![dict exists $S cells $c]} { ng::die "no cell '$c' in the spec" }
        lassign [signoff_line $S $c [file join [ng::build_dir results layout] $c.tcl] $step] ok line
        puts [format "%-5s %-4s %s  %s" $c $step [expr {$ok ? "PASS" : "FAIL"}] $line]
        if {!$ok} { incr fail }
    }
    exit [expr {$fail ? 1 : 0}]
}
