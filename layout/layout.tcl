# layout/layout.tcl -- build and sign off the three cell layouts.
#
#   tclsh layout/layout.tcl ?cell ...?
#
# Per cell, every earlier result removed first:
#   draw       Magic draws the cell and writes its GDS (layout/build_cell.tcl)
#   drc        Magic drc(full) on the drawing and on the GDS read back into a
#              fresh Magic (layout/readback.tcl), KLayout sky130A_mr.drc (feol,
#              beol, offgrid) on the GDS: zero errors in each
#   lvs        netgen on the netlist extracted from the GDS read back: a unique
#              match with no property or pin error, and the same port order as
#              the schematic's .subckt line (checks/lvs.tcl)
#   pex        R+C extraction of the GDS read back, in a Magic of its own
#              (layout/pex.tcl): a netlist with resistors and capacitors
#   structure  guard ring, Q/QN mirror symmetry (on the GDS read back) and
#              capacitance (layout/layout_check.tcl)
# A tool that exits non-zero, a report without its closing line, a missing
# input: the gate fails with its reason; nothing stops the other cells. One
# line per cell, then exit status 1 when a gate failed. Results:
# build/results/layout/<cell>.tcl; layout/skew.tcl adds the extracted cells'
# balance skew to them, layout/signoff.tcl prints the verdicts.

namespace eval lay {
    variable here [file dirname [file normalize [info script]]]
    variable gates {draw drc lvs pex structure}
}
source [file join $lay::here .. bench balance_skew.tcl]
source [file join $lay::here .. checks lvs.tcl]
source [file join $lay::here .. checks layout_check.tcl]
# L::write_result (the drawing helpers need Magic only when they are called)
source [file join $lay::here lib.tcl]

proc lay::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

proc lay::magic_rc {} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[auto_execok magic] eq ""} { ng::die "magic not found on PATH" }
    if {![file readable $rc]} { ng::die "Magic rc file not found: $rc" }
    return $rc
}

# Run a Magic Tcl script in batch with the environment settings envs
# ({name value ...}); returns "" or how Magic ended.
proc lay::magic {script log envs} {
    set rc [magic_rc]
    set saved {}
    foreach {k v} $envs {
        if {[info exists ::env($k)]} { lappend saved $k $::env($k) } else { lappend saved $k {} }
        set ::env($k) $v
    }
    set st [ng::run_tool $log magic -dnull -noconsole -rcfile $rc $script]
    foreach {k v} $saved { if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v } }
    return $st
}

# A result dict a Magic script wrote (L::write_result), or "" with the reason in why.
proc lay::result_of {file tool st whyvar} {
    upvar 1 $whyvar why
    set why ""
    if {$st ne ""} { set why "$tool $st" }
    if {![file readable $file]} {
        if {$why eq ""} { set why "$tool ended without writing [file tail $file]" }
        return ""
    }
    if {$why ne ""} { return "" }
    set t [slurp $file]
    if {[catch {dict size $t}]} { set why "[file tail $file] is not a result dict"; return "" }
    return $t
}

# Draw a cell into dir (emptied first); returns {ok why result}.
proc lay::build {S cell dir} {
    variable here
    set log [file join [file dirname $dir] $cell.magic.log]
    file mkdir [file dirname $dir]
    file delete -force [file join $dir result.tcl]
    set st [magic [file join $here build_cell.tcl] $log [list RASTAB_CELL $cell RASTAB_LAYOUT_DIR $dir RASTAB_SPEC [dict get $S _file]]]
    set r [result_of [file join $dir result.tcl] "Magic (drawing, see $log)" $st why]
    list [expr {$r ne ""}] $why $r
}

# Read the GDS of top back into Magic (layout/readback.tcl); returns {ok why result}.
proc lay::readback {dir top {nets {}}} {
    variable here
    set log [file join $dir readback.log]
    set st [magic [file join $here readback.tcl] $log [list RASTAB_DIR $dir RASTAB_TOP $top RASTAB_NETS $nets]]
    set r [result_of [file join $dir readback.tcl] "Magic (GDS read back, see $log)" $st why]
    list [expr {$r ne ""}] $why $r
}

# R+C extraction of the GDS of top (layout/pex.tcl); returns {ok why}.
proc lay::pex {dir top} {
    variable here
    set log [file join $dir pex.log]
    set st [magic [file join $here pex.tcl] $log [list RASTAB_DIR $dir RASTAB_TOP $top]]
    set r [result_of [file join $dir pex_done.tcl] "Magic (R+C extraction, see $log)" $st why]
    if {$r eq ""} { return [list 0 $why] }
    pex_verdict [file join $dir $top.pex.spice] $top
}

# The verdict of a Magic DRC report (L::drc_report): {ok count why}.
proc lay::magic_drc_verdict {file} {
    if {![file readable $file]} { return [list 0 -1 "no Magic DRC report [file tail $file]"] }
    set t [slurp $file]
    if {![regexp {^magic drc\(full\) errors: (\d+)\n} $t -> n]} { return [list 0 -1 "[file tail $file] has no error count"] }
    if {![regexp {\nend of magic drc report\n?$} $t]} { return [list 0 -1 "[file tail $file] lacks its closing line"] }
    set rules [lmap {- c m} [regexp -all -inline -line {^(\d+)  (.*)$} $t] { string cat $m " ($c)" }]
    list [expr {$n == 0}] $n [expr {$n == 0 ? "" : "$n error(s): [join $rules {; }]"}]
}

# KLayout DRC with the kit's full deck on dir/sub.gds; returns
# {ok count report categories why}.
proc lay::klayout_drc {dir sub} {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    if {[auto_execok klayout] eq ""} { ng::die "klayout not found on PATH" }
    if {![file readable $deck]} { ng::die "KLayout DRC deck not found: $deck" }
    set rep [file join $dir klayout_drc.lyrdb]
    set log [file join $dir klayout_drc.log]
    file delete -force $rep $log
    set gds [file join $dir $sub.gds]
    if {![file readable $gds]} { return [list 0 -1 $rep {} "no GDS $gds"] }
    set st [ng::run_tool $log klayout -b -nc -rx -r $deck -rd input=$gds -rd top_cell=$sub \
        -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1]
    klayout_verdict $rep $log $st
}

# The verdict of a KLayout DRC run from its report, its log and how it ended:
# {ok count report categories why}. The report must close
# (</report-database>), the log must show each section run and the report
# written.
proc lay::klayout_verdict {rep log st} {
    if {$st ne ""} { return [list 0 -1 $rep {} "KLayout $st (see $log)"] }
    if {![file readable $log]} { return [list 0 -1 $rep {} "no KLayout log $log"] }
    set l [slurp $log]
    foreach sect {"FEOL section" "BEOL section" "OFFGRID-ANGLES section" "Writing report database"} {
        if {[string first $sect $l] < 0} { return [list 0 -1 $rep {} "KLayout's log lacks \"$sect\" (see $log)"] }
    }
    if {![file readable $rep]} { return [list 0 -1 $rep {} "KLayout wrote no report"] }
    set t [slurp $rep]
    if {![regexp {</report-database>\s*$} $t]} { return [list 0 -1 $rep {} "KLayout's report lacks its closing </report-database>"] }
    set n [regexp -all {<item>} $t]
    set cats [lsort -unique [regexp -all -inline {<category>[^<]*</category>} [regsub -all {<categories>.*?</categories>} $t ""]]]
    set cats [lmap c $cats { regsub -all {</?category>|'} $c "" }]
    list [expr {$n == 0}] $n $rep $cats [expr {$n == 0 ? "" : "$n error(s): [join $cats {, }]"}]
}

# The verdict of an R+C netlist: {ok why}. It must hold the flattened
# subcircuit to its end, with resistors and capacitors in it.
proc lay::pex_verdict {file top} {
    if {![file readable $file]} { return [list 0 "no R+C netlist [file tail $file]"] }
    set t [slurp $file]
    if {![regexp -line "^\\.subckt ${top}_flat\\M" $t]} { return [list 0 "[file tail $file] has no subcircuit ${top}_flat"] }
    if {![regexp -line {^\.ends} $t]} { return [list 0 "[file tail $file] ends before its .ends"] }
    set nr [regexp -all -line {^R\S*\s} $t]
    set nc [regexp -all -line {^C\S*\s} $t]
    if {$nr == 0} { return [list 0 "[file tail $file] has no resistors (an R+C netlist needs them)"] }
    if {$nc == 0} { return [list 0 "[file tail $file] has no capacitors"] }
    list 1 "$nr resistors, $nc capacitors"
}

# Run a KLayout Python script of layout/ (written for both ways): by the
# klayout module of $PYTHON_EXE where there is one (a tenth of the time
# KLayout's application takes to start), with pyargs on its command line; else
# by KLayout itself (mode -b or -zz) with rdargs ({name value ...}). Returns
# its output, or an error.
proc lay::klayout_py {script pyargs rdargs {mode -b}} {
    set py [file join $spec::root layout $script]
    if {[info exists ::env(PYTHON_EXE)] && ![catch {exec $::env(PYTHON_EXE) $py {*}$pyargs 2>@1} out]} { return $out }
    exec klayout $mode -nc -rx -r $py {*}[concat {*}[lmap {k v} $rdargs { list -rd $k=$v }]] 2>@1
}

# KLayout's bounding box of a cell in a written GDS: {x0 y0 x1 y1} in um, or "".
proc lay::gds_bbox {gds top} {
    if {[catch {klayout_py gds_bbox.py [list $gds $top] [list gds $gds top $top]} out]
            || ![regexp {BBOX (\S+) (\S+) (\S+) (\S+)} $out -> x0 y0 x1 y1]} {
        return ""
    }
    list $x0 $y0 $x1 $y1
}

# A PNG of a GDS (layout/render.py); 1 when it was written.
proc lay::render {gds png {width 700} {box ""}} {
    file delete -force $png
    set win [expr {$box eq "" ? {} : [join $box ,]}]
    catch {klayout_py render.py [concat $gds $png $width $win] [concat gds $gds out $png width $width \
        [expr {$win eq "" ? {} : [list box $win]}]] -zz}
    file exists $png
}

# Every gate failed for one reason (a step they all need did not run).
proc lay::all_fail {out gates why} {
    foreach g $gates { dict set out gates $g [list 0 $why] }
    return $out
}

# A results dict with a part's figures and gates added to it.
proc lay::add {out part} {
    if {[dict exists $part gates]} {
        dict for {g v} [dict get $part gates] { dict set out gates $g $v }
    }
    dict merge $out [dict remove $part gates]
}

# The DRC gate of a design top drawn in dir (drc.txt of the drawing), read back
# (rok: whether that ran; rwhy: why not) and written as dir/top.gds: Magic
# drc(full) on the drawing and on the GDS read back, KLayout sky130A_mr on the
# GDS. Returns the figures and gates {drc {ok why}}.
proc lay::drc_gate {dir top rok rwhy} {
    lassign [magic_drc_verdict [file join $dir drc.txt]] dok nd dwhy
    if {$rok} {
        lassign [magic_drc_verdict [file join $dir drc_gds.txt]] gok ng gwhy
    } else {
        lassign [list 0 -1 "not run: $rwhy"] gok ng gwhy
    }
    lassign [klayout_drc $dir $top] kok nk rep cats kwhy
    set bad {}
    if {!$dok} { lappend bad "Magic drc(full) on the drawing: $dwhy" }
    if {!$gok} { lappend bad "Magic drc(full) on the GDS read back: $gwhy" }
    if {!$kok} { lappend bad "KLayout sky130A_mr: $kwhy" }
    dict create magic_drc $nd magic_drc_gds $ng klayout_drc $nk klayout_categories $cats \
        gates [dict create drc [list [expr {![llength $bad]}] [join $bad {; }]]]
}

# The LVS gate of the netlist of the GDS read back (dir/top.lvs.spice) against
# the schematic sch: netgen and the port order. Returns lvs, lvs_message and
# gates {lvs {ok why}}.
proc lay::lvs_gate {dir top sch rok rwhy} {
    if {$rok} {
        lassign [lvs::check [file join $dir $top.lvs.spice] $top $sch $top $dir] ok rep msg
    } else {
        lassign [list 0 "" "not run: $rwhy"] ok rep msg
    }
    dict create lvs $ok lvs_message $msg gates [dict create lvs [list $ok [expr {$ok ? "" : $msg}]]]
}

# Draw one cell into dir and sign it off (every gate but the skew, which
# layout.tcl adds). Returns the results dict: gates {gate {ok why} ...} and
# the figures (area, DRC counts, LVS and structure messages).
proc lay::signoff {S cell dir} {
    variable gates
    set sub [dict get $S cells $cell subckt]
    set out [dict create cell $cell gates {}]
    lassign [build $S $cell $dir] ok why r
    if {!$ok} { return [all_fail $out $gates "not run: the drawing failed: $why"] }
    dict set out gates draw {1 ""}
    dict set out magic_area [dict get $r area]
    dict set out bbox [dict get $r bbox]
    lassign [readback $dir $sub {Q QN}] rok rwhy rb
    set out [add $out [drc_gate $dir $sub $rok $rwhy]]
    # the cell's area: KLayout's bounding box of the written GDS (what the
    # cell occupies, the implants Magic adds around its taps included); its
    # cross-check is Magic's own box of the drawn cell (test_layout.tcl)
    set kb [gds_bbox [file join $dir $sub.gds] $sub]
    if {$kb ne ""} {
        lassign $kb x0 y0 x1 y1
        dict set out klayout_bbox $kb
        dict set out area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    # lvs on the netlist of the GDS read back
    set sch [expr {$rok ? [lvs::schematic $S $cell [file join $dir $sub.sch.spice]] : ""}]
    set out [add $out [lvs_gate $dir $sub $sch $rok $rwhy]]
    # pex
    lassign [pex $dir $sub] pok pmsg
    dict set out gates pex [list $pok [expr {$pok ? "" : $pmsg}]]
    dict set out pex_message $pmsg
    # structure
    set bad {}
    foreach {k res} [list ring [expr {$rok ? [layck::ring [file join $dir gds] $sub] : [list 0 "not run: $rwhy"]}] \
                         mirror [expr {$rok ? [layck::mirror $dir] : [list 0 "not run: $rwhy"]}] \
                         caps [expr {$pok ? [layck::caps [file join $dir $sub.pex.spice]] : [list 0 "not run: the R+C extraction failed"]}]] {
        dict set out $k [lindex $res 0]
        dict set out ${k}_message [lindex $res 1]
        if {![lindex $res 0]} { lappend bad "$k: [lindex $res 1]" }
    }
    dict set out gates structure [list [expr {![llength $bad]}] [join $bad {; }]]
    return $out
}

# One line of a cell's verdicts on the given gates, then a line per failed
# gate with its reason.
proc lay::summary {c res gates} {
    set parts [list [format "%-5s" $c]]
    if {[dict exists $res area]} { lappend parts [format "area %.2f um^2" [dict get $res area]] }
    foreach g $gates {
        if {![dict exists $res gates $g]} { lappend parts "$g MISSING"; continue }
        lappend parts "$g [expr {[lindex [dict get $res gates $g] 0] ? "ok" : "FAIL"}]"
    }
    if {[dict exists $res extracted_skew]} {
        lappend parts [join [lmap {ct v} [dict get $res extracted_skew] {format "%s %.1f fs" [join $ct /] [expr {$v * 1e15}]}] ", "]
    }
    set line [join $parts "  "]
    foreach g $gates {
        if {[dict exists $res gates $g] && ![lindex [dict get $res gates $g] 0]} {
            append line "\n      $g: [lindex [dict get $res gates $g] 1]"
        }
    }
    return $line
}

if {[info exists argv0] && [file tail $argv0] eq "layout.tcl"} {
    set S [spec::load]
    set cells [expr {[llength $argv] ? $argv : [dict keys [dict get $S cells]]}]
    set rdir [ng::build_dir results layout]
    foreach c $cells {
        if {![dict exists $S cells $c]} { ng::die "no cell '$c' in the spec" }
        # no result of an earlier run survives this one
        file delete -force [file join $rdir $c.tcl]
    }
    set imgdir [file join $spec::root docs img]
    file mkdir $imgdir
    set all {}
    foreach c $cells {
        puts "layout $c: drawing in Magic, then DRC, LVS and R+C extraction on its GDS"
        flush stdout
        set dir [ng::build_dir layout $c]
        set res [lay::signoff $S $c $dir]
        set sub [dict get $S cells $c subckt]
        if {[dict get $res gates draw] eq {1 ""}} { lay::render [file join $dir $sub.gds] [file join $imgdir layout_$c.png] }
        dict set all $c $res
    }
    set fail 0
    foreach c $cells {
        set res [dict get $all $c]
        dict set res complete 1
        L::write_result [file join $rdir $c.tcl] $res
        foreach g $lay::gates { if {![lindex [dict get $res gates $g] 0]} { incr fail; break } }
        puts [lay::summary $c $res $lay::gates]
    }
    if {$fail} {
        puts "layout: $fail cell layout(s) failed a gate"
        exit 1
    }
}
