# layout/layout.tcl -- build, check and extract the three cell layouts.
#
#   tclsh layout/layout.tcl ?cell ...?
#
# Per cell: Magic draws it (layout/build_cell.tcl: Magic full DRC, GDS, LVS and
# R+C netlists, LEF, the Q/QN net geometry), then KLayout's sky130A_mr.drc
# (feol, beol, offgrid), netgen LVS, the structural checks (guard ring, Q/QN
# mirror symmetry and capacitance), a PNG, and the extracted cell's
# mismatch-free balance skew at the spec's CI corners. Results:
# build/results/layout/<cell>.tcl; the extracted netlists are listed in
# build/layout/spec_extracted.tcl, a copy of the spec whose cells are the
# extracted ones (for re-running any bench on them).

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench balance_skew.tcl]
source [file join $here .. checks lvs.tcl]
source [file join $here .. checks layout_check.tcl]

namespace eval lay {}

proc lay::magic {args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[auto_execok magic] eq ""} { ng::die "magic not found on PATH" }
    if {![file readable $rc]} { ng::die "Magic rc file not found: $rc" }
    exec magic -dnull -noconsole -rcfile $rc {*}$args
}

# Draw one cell into dir; fault: optional Tcl file of extra drawing commands.
proc lay::build {cell dir {fault ""}} {
    global here
    set ::env(RASTAB_CELL) $cell
    set ::env(RASTAB_LAYOUT_DIR) $dir
    set ::env(RASTAB_LAYOUT_FAULT) $fault
    set log [file join [file dirname $dir] $cell.magic.log]
    file mkdir [file dirname $dir]
    catch {magic [file join $here build_cell.tcl] >$log 2>@1}
    set res [file join $dir result.tcl]
    if {![file readable $res]} { ng::die "Magic did not finish $cell (see $log)" }
    set fh [open $res]; set r [read $fh]; close $fh
    return $r
}

# KLayout DRC with the kit's full deck: number of violations and the report.
proc lay::klayout_drc {dir sub} {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    if {[auto_execok klayout] eq ""} { ng::die "klayout not found on PATH" }
    if {![file readable $deck]} { ng::die "KLayout DRC deck not found: $deck" }
    set rep [file join $dir klayout_drc.lyrdb]
    set log [file join $dir klayout_drc.log]
    file delete -force $rep
    catch {exec klayout -b -r $deck -rd input=[file join $dir $sub.gds] -rd top_cell=$sub \
        -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >$log 2>@1}
    if {![file readable $rep]} { ng::die "KLayout wrote no DRC report for $sub (see $log)" }
    set fh [open $log]; set l [read $fh]; close $fh
    foreach sect {"FEOL section" "BEOL section" "OFFGRID-ANGLES section"} {
        if {[string first $sect $l] < 0} { ng::die "KLayout DRC of $sub did not run its $sect (see $log)" }
    }
    set fh [open $rep]; set t [read $fh]; close $fh
    set n [regexp -all {<item>} $t]
    set cats [lsort -unique [regexp -all -inline {<category>[^<]*</category>} [regsub -all {<categories>.*?</categories>} $t ""]]]
    list $n $rep [lmap c $cats { regsub -all {</?category>|'} $c "" }]
}

# KLayout's bounding box of a cell in a written GDS: {x0 y0 x1 y1} in um.
proc lay::gds_bbox {gds top} {
    if {[catch {exec klayout -b -r [file join $spec::root layout gds_bbox.py] -rd gds=$gds -rd top=$top 2>@1} out] \
            || ![regexp {BBOX (\S+) (\S+) (\S+) (\S+)} $out -> x0 y0 x1 y1]} {
        ng::die "KLayout could not read the bounding box of $top in $gds: $out"
    }
    list $x0 $y0 $x1 $y1
}

proc lay::render {gds png {width 700} {box ""}} {
    set win [expr {$box eq "" ? {} : [list -rd box=[join $box ,]]}]
    catch {exec klayout -zz -r [file join $spec::root layout render.py] -rd gds=$gds -rd out=$png -rd width=$width {*}$win 2>@1}
    file exists $png
}

# All checks of one built cell: a dict of results.
proc lay::check {S cell dir r} {
    set sub [dict get $S cells $cell subckt]
    set out [dict create magic_area [dict get $r area] magic_drc [dict get $r drc] bbox [dict get $r bbox]]
    lassign [klayout_drc $dir $sub] nk rep cats
    dict set out klayout_drc $nk
    dict set out klayout_categories $cats
    # the cell's area: KLayout's bounding box of the written GDS (what the
    # cell occupies, the implants Magic adds around its taps included); its
    # cross-check is Magic's own box of the drawn cell (test_layout.tcl)
    lassign [gds_bbox [file join $dir $sub.gds] $sub] x0 y0 x1 y1
    dict set out klayout_bbox [list $x0 $y0 $x1 $y1]
    dict set out area [expr {($x1 - $x0) * ($y1 - $y0)}]
    set sch [lvs::schematic $S $cell [file join $dir $sub.sch.spice]]
    lassign [lvs::run [file join $dir $sub.lvs.spice] $sub $sch $sub $dir] ok rep msg
    dict set out lvs $ok
    dict set out lvs_message $msg
    foreach {k res} [list ring [layck::ring $dir $sub] mirror [layck::mirror $dir] caps [layck::caps [file join $dir $sub.pex.spice]]] {
        dict set out $k [lindex $res 0]
        dict set out ${k}_message [lindex $res 1]
    }
    return $out
}

# A copy of the spec whose cells are the extracted netlists.
proc lay::extracted_spec {S cells} {
    set d [dict remove $S _file]
    foreach c $cells {
        set sub [dict get $S cells $c subckt]
        dict set d cells $c file [file join [ng::build_dir layout $c] $sub.pex.spice]
        dict set d cells $c subckt ${sub}_flat
    }
    set f [file join [ng::build_dir layout] spec_extracted.tcl]
    set fh [open $f w]; puts $fh $d; close $fh
    spec::load $f
}

# Mismatch-free balance point of each extracted cell at the CI corners (s).
proc lay::extracted_skew {SX cells} {
    set decks {}; set keys {}
    foreach c $cells {
        foreach ct [spec::corner_list $SX ci] {
            lassign $ct corner temp
            lappend decks [bal::search_deck $SX $c [ng::build_dir layout extracted_skew] ${c}_${corner}_$temp corner $corner temp $temp]
            lappend keys [list $c $ct]
        }
    }
    set out [dict create]
    foreach k $keys r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "extracted balance"] {
        lassign $k c ct
        set p [lindex [bal::balance_points $SX $c $r] 0]
        if {![dict get $p ok]} { ng::die "extracted balance search of $c at $ct failed: [dict get $p why]" }
        dict set out $c $ct [dict get $p time]
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "layout.tcl"} {
    set S [spec::load]
    set cells [expr {[llength $argv] ? $argv : [dict keys [dict get $S cells]]}]
    set rdir [ng::build_dir results layout]
    set imgdir [file join $spec::root docs img]
    file mkdir $imgdir
    set all {}
    foreach c $cells {
        if {![dict exists $S cells $c]} { ng::die "no cell '$c' in the spec" }
        puts "layout $c: drawing in Magic"
        set dir [ng::build_dir layout $c]
        set r [lay::build $c $dir]
        puts "layout $c: checking"
        set res [lay::check $S $c $dir $r]
        set sub [dict get $S cells $c subckt]
        lay::render [file join $dir $sub.gds] [file join $imgdir layout_$c.png]
        dict set all $c $res
    }
    set SX [lay::extracted_spec $S $cells]
    set xs [lay::extracted_skew $SX $cells]
    set fail 0
    foreach c $cells {
        set res [dict get $all $c]
        dict set res extracted_skew [dict get $xs $c]
        set fh [open [file join $rdir $c.tcl] w]; puts $fh $res; close $fh
        set ok [expr {[dict get $res magic_drc] == 0 && [dict get $res klayout_drc] == 0 && [dict get $res lvs] \
            && [dict get $res ring] && [dict get $res mirror] && [dict get $res caps]}]
        if {!$ok} { incr fail }
        puts [format "%-5s area %.2f um^2  Magic DRC %d  KLayout DRC %d  LVS %s  ring %s  mirror %s  caps %s  %s" $c \
            [dict get $res area] [dict get $res magic_drc] [dict get $res klayout_drc] \
            [expr {[dict get $res lvs] ? "ok" : "FAIL"}] [expr {[dict get $res ring] ? "ok" : "FAIL"}] \
            [expr {[dict get $res mirror] ? "ok" : "FAIL"}] [expr {[dict get $res caps] ? "ok" : "FAIL"}] \
            [join [lmap {ct v} [dict get $xs $c] {format "%s %.1f fs" [join $ct /] [expr {$v * 1e15}]}] ", "]]
    }
    if {$fail} { ng::die "$fail cell layout(s) failed a check" }
}
