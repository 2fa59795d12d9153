# layout/skew.tcl -- the extracted cells' mismatch-free balance skew, the last
# step of `make layout`, after layout/layout.tcl.
#
#   tclsh layout/skew.tcl ?cell ...?
#
# For each cell whose layout run (build/results/layout/<cell>.tcl) passed DRC,
# LVS and the R+C extraction -- a signed-off layout's figure -- the extracted
# netlist of its GDS is re-simulated: its balance point at the cell's CI
# corners (spec::cell_corners). The results gain extracted_skew and the skew
# gate; build/layout/spec_extracted.tcl, a copy of the spec whose cells are
# the extracted ones (the benches of the extracted view read it), is written
# only when every cell passed. One line per cell; exit status 1 when a cell
# has no skew.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

# A copy of the spec, written to file f, whose given cells are their extracted
# netlists.
proc lay::extracted_spec {S cells f} {
    set d [dict remove $S _file]
    foreach c $cells {
        set sub [dict get $S cells $c subckt]
        dict set d cells $c file [file join [ng::build_dir layout $c] $sub.pex.spice]
        dict set d cells $c subckt ${sub}_flat
    }
    set fh [open $f w]; puts $fh $d; close $fh
    spec::load $f
}

# Mismatch-free balance point of each extracted cell at its CI corners:
# dict cell -> {ct {ok why time}}.
proc lay::extracted_skew {SX cells} {
    set decks {}; set keys {}
    foreach c $cells {
        foreach ct [spec::cell_corners $SX $c ci] {
            lassign $ct corner temp
            lappend decks [bal::search_deck $SX $c [ng::build_dir layout extracted_skew] ${c}_${corner}_$temp corner $corner temp $temp]
            lappend keys [list $c $ct]
        }
    }
    set out [dict create]
    if {![llength $decks]} { return $out }
    foreach k $keys r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "extracted balance"] {
        lassign $k c ct
        dict set out $c $ct [lindex [bal::balance_points $SX $c $r] 0]
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "skew.tcl"} {
    set S [spec::load]
    set cells [expr {[llength $argv] ? $argv : [dict keys [dict get $S cells]]}]
    set rdir [ng::build_dir results layout]
    set xspec [file join [ng::build_dir layout] spec_extracted.tcl]
    file delete -force $xspec
    set all {}
    set good {}
    foreach c $cells {
        if {![dict exists $S cells $c]} { ng::die "no cell '$c' in the spec" }
        set f [file join $rdir $c.tcl]
        set r [expr {[file readable $f] ? [lay::slurp $f] : ""}]
        if {$r eq "" || [catch {dict get $r complete}]} {
            puts [format "%-5s  skew FAIL\n      skew: not simulated: no complete layout results %s" $c $f]
            continue
        }
        set failed [lmap k {drc lvs pex} { if {[dict exists $r gates $k] && [lindex [dict get $r gates $k] 0]} continue; set k }]
        if {[llength $failed]} {
            dict set r gates skew [list 0 "not simulated: [join $failed {, }] failed"]
        } else {
            lappend good $c
        }
        dict set all $c $r
    }
    if {[llength $good]} {
        # the spec of the extracted cells only when every cell passed; else one for this step
        set SX [lay::extracted_spec $S $good [expr {[llength $good] == [llength $cells] ? $xspec \
            : [file join [ng::build_dir layout extracted_skew] spec_passed.tcl]}]]
        set xs [lay::extracted_skew $SX $good]
        foreach c $good {
            set bad {}
            dict for {ct p} [dict get $xs $c] {
                if {[dict get $p ok]} {
                    dict set all $c extracted_skew $ct [dict get $p time]
                } else {
                    lappend bad "[join $ct /]: [dict get $p why]"
                }
            }
            dict set all $c gates skew [list [expr {![llength $bad]}] [join $bad {; }]]
        }
    }
    set fail [expr {[llength $cells] - [dict size $all]}]
    dict for {c r} $all {
        L::write_result [file join $rdir $c.tcl] $r
        if {![lindex [dict get $r gates skew] 0]} { incr fail }
        puts [lay::summary $c $r skew]
    }
    if {$fail} {
        puts "skew: $fail cell(s) without an extracted balance skew"
        exit 1
    }
}
