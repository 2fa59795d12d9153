# layout/signoff.tcl -- the sign-off verdicts of the cell layouts that
# `make layout` built (build/results/layout/<cell>.tcl), one step at a time.
#
#   tclsh layout/signoff.tcl drc|lvs|pex
#
#   drc  Magic drc(full) (counted from `drc listall why`) and KLayout
#        sky130A_mr.drc with feol, beol and offgrid: zero errors per cell
#   lvs  netgen: a unique match with no property error and no pin failure
#   pex  the R+C extracted cell re-simulated: its balance skew at the CI corners
#
# One line per cell; exit status 1 when any cell misses.

source [file join [file dirname [info script]] .. bench ngspice.tcl]

set S [spec::load]
set step [lindex $argv 0]
if {$step ni {drc lvs pex}} { ng::die "usage: tclsh layout/signoff.tcl drc|lvs|pex" }
set fail 0
foreach c [dict keys [dict get $S cells]] {
    set f [file join [ng::build_dir results layout] $c.tcl]
    if {![file readable $f]} { ng::die "no layout results $f (make layout)" }
    set fh [open $f]; set r [read $fh]; close $fh
    switch $step {
        drc {
            set ok [expr {[dict get $r magic_drc] == 0 && [dict get $r klayout_drc] == 0}]
            set line [format "Magic drc(full) %d, KLayout sky130A_mr (feol beol offgrid) %d %s" \
                [dict get $r magic_drc] [dict get $r klayout_drc] [dict get $r klayout_categories]]
        }
        lvs {
            set ok [dict get $r lvs]
            set line [dict get $r lvs_message]
        }
        pex {
            set ok 1
            set parts {}
            foreach ct [spec::corner_list $S ci] {
                if {![dict exists $r extracted_skew $ct]} { set ok 0; lappend parts "[join $ct /] none"; continue }
                lappend parts [format "%s %.1f fs" [join $ct /] [expr {[dict get $r extracted_skew $ct] * 1e15}]]
            }
            set line "extracted balance skew: [join $parts {, }]"
        }
    }
    puts [format "%-5s %-4s %s  %s" $c $step [expr {$ok ? "PASS" : "FAIL"}] $line]
    if {!$ok} { incr fail }
}
exit [expr {$fail ? 1 : 0}]
