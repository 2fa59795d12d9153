# The spec check's own gate, which no spec file and no result file can fool:
#  - the specification's rows, their limits, comparisons, units, texts, views
#    and corners are written here once more, never read from spec/rastab.tcl;
#    the spec file must hold exactly these (rows may be added), and every
#    planted spec of tests/cases/spec_pinned/ (a limit eased just past its
#    value, a unit, a comparison, a corner changed, a row removed) is refused;
#  - planted result files (tests/cases/spec_results.tcl), written where the
#    benches write theirs, are read by the spec check itself (a process of its
#    own, and sc::report for the rows): the unit scaling, the sign, every
#    worst-case pick in both orders, one corner or cell failing while the rest
#    pass on each side of its limit, and figures that are no measurement
#    (negative, zero, NaN, infinite, garbled, missing) refused as NONE;
#  - the model's N required is the largest of its criteria, in both orders.
# The limits the cases plant around are the pinned ones below.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root checks spec_check.tcl]

set tclsh [info nameofexecutable]
set checker [file join $tl_root checks spec_check.tcl]

# --- the specification's table -------------------------------------------------
# The five rows of the specification, then the rows added to it (their limits
# derived in docs/hand_analysis.md). views and corners: where each is judged.
set pinned {
    bank_current   {cmp le    limit 200  unit uA     text "200 uA"                   views {schematic extracted} corners all}
    bank_size      {cmp le    limit 64   unit cells  text "64 cells"                 views {schematic}           corners all}
    leakage        {cmp le    limit 50   unit nA     text "50 nA at tt/27 C"         views {schematic extracted} corners {{tt 27}}}
    startup        {cmp le    limit 4    unit cycles text "4 clock cycles"           views {schematic extracted} corners worst}
    cell_area      {cmp le    limit 40   unit um^2   text "40 um^2"                  views {layout}              corners none}
    entropy        {cmp ge    limit 0.99 unit bit    text "0.99 bit at every corner" views {schematic extracted} corners all}
    skew_mean      {cmp absle limit 0.57 unit Sigma  text "(added row)"              views {schematic}           corners all}
    skew_extracted {cmp absle limit 0.81 unit Sigma  text "(added row)"              views {extracted}           corners all}
}
foreach {row p} $pinned { set L($row) [dict get $p limit] }

# How a spec dict d differs from the pinned rows: one "row.key: ..." line each.
proc pinned_diff {d} {
    global pinned
    set out {}
    if {[catch {dict get $d limits} lim]} { return [list "limits: no specification table"] }
    foreach {row p} $pinned {
        if {![dict exists $lim $row]} { lappend out "$row: row missing"; continue }
        set r [dict get $lim $row]
        foreach {k want} [list cmp [dict get $p cmp] unit [dict get $p unit] text [dict get $p text]] {
            set got [expr {[dict exists $r $k] ? [dict get $r $k] : "(none)"}]
            if {$got ne $want} { lappend out "$row.$k: '$got', the specification's is '$want'" }
        }
        set got [expr {[dict exists $r limit] ? [dict get $r limit] : "(none)"}]
        if {![string is double -strict $got] || $got != [dict get $p limit]} {
            lappend out "$row.limit: $got, the specification's is [dict get $p limit]"
        }
        foreach {k sk} {views views corners corners} {
            set got [expr {[dict exists $r where $sk] ? [dict get $r where $sk] : "(none)"}]
            if {$got ne [dict get $p $k]} { lappend out "$row.where: $k '$got', the specification's is '[dict get $p $k]'" }
        }
    }
    return $out
}

set S [spec::load]
test spec_rows_are_the_specifications {
    set diff [pinned_diff [spec::read_dict [spec::default_file]]]
    if {[llength $diff]} { return [join $diff {; }] }
}
set base_spec [spec::read_dict [spec::default_file]]
foreach f [lsort [glob -directory [file join $tl_root tests cases spec_pinned] *.tcl]] {
    set c [spec::read_dict $f]
    test pinned_[file rootname [file tail $f]] {
        set d $base_spec
        eval [dict get $c edit]
        set diff [pinned_diff $d]
        set key [dict get $c key]
        if {$key eq ""} {
            if {[llength $diff]} { return "a spec that keeps the specification was refused: [join $diff {; }]" }
            puts "  accepted"
        } else {
            set hit [lsearch -all -inline -glob $diff "$key*"]
            if {![llength $hit]} { return "not refused on $key: [expr {[llength $diff] ? [join $diff {; }] : "no difference found"}]" }
            puts "  refused: [join $hit {; }]"
        }
    }
}

# --- planted result files ---------------------------------------------------------
source [file join $tl_root tests cases spec_results.tcl]
set top [dict get $S bank topology]
set N [spec::value $S bank N]
set corners [spec::corner_list $S ci]
set Sg [dict get $base char Sigma]

# The corners a file holds in the CI form: the extracted bank and cell at tt/27 C.
proc file_corners {kind} {
    global corners
    expr {$kind in {bankx entx} ? [list {tt 27}] : ($kind in {lay blay} ? {-} : $corners)}
}

# The files of a case: dict kind -> dict corner -> content (a dict), or the
# words #garble / #remove.
proc case_files {edits} {
    global base corners N Sg L top
    set files [dict create]
    foreach kind {bank bankx char ent entx} {
        foreach ct [file_corners $kind] {
            set d [dict get $base $kind]
            if {$kind in {bank bankx char}} { dict set d corner [lindex $ct 0]; dict set d temp [lindex $ct 1] }
            dict set files $kind $ct $d
        }
    }
    foreach kind {lay blay} {
        set d [dict get $base $kind]
        if {$kind eq "lay"} {
            set v [dict get $d extracted_skew]
            dict set d extracted_skew [concat {*}[lmap ct $corners { list $ct $v }]]
        } else {
            set a {}
            dict for {cell v} [dict get $d array_skew] { lappend a $cell [concat {*}[lmap ct $corners { list $ct $v }]] }
            dict set d array_skew $a
        }
        dict set files $kind - $d
    }
    foreach e $edits {
        lassign $e kind corner key vexpr
        if {![dict exists $files $kind]} { error "no result file kind '$kind'" }
        set hit 0
        foreach ct [dict keys [dict get $files $kind]] {
            set c [expr {$ct eq "-" ? "-" : [join $ct /]}]
            set per [expr {$kind in {lay blay} && $corner ni {- *}}]
            if {!($corner eq "*" || $corner eq $c || $per)} continue
            incr hit
            if {$vexpr in {#garble #remove}} { dict set files $kind $ct $vexpr; continue }
            set d [dict get $files $kind $ct]
            set path $key
            if {$per} { lappend path [split $corner /] }
            if {$vexpr eq "-"} {
                dict unset d {*}$path
            } else {
                # a number as written (NaN, Inf included), else an expression
                dict set d {*}$path [if {[string is double -strict $vexpr]} { set vexpr } else { expr $vexpr }]
            }
            dict set files $kind $ct $d
        }
        if {!$hit} { error "no $kind file at $corner" }
    }
    return $files
}

# Write a case's files under dir, where the benches write theirs.
proc write_case {dir files} {
    global top
    file delete -force $dir
    set ent {}
    foreach {kind sub} {bank results/bank_ci bankx results/bank_ci_extracted char results/ci lay results/layout blay results/bank_layout} {
        file mkdir [file join $dir {*}[split $sub /]]
        dict for {ct d} [dict get $files $kind] {
            set f [file join $dir {*}[split $sub /] [expr {$ct eq "-" ? "$top.tcl" : "${top}_[join $ct _].tcl"}]]
            if {$d eq "#remove"} continue
            set fh [open $f w]
            puts $fh [expr {$d eq "#garble" ? "topology $top N \{64 i_avg" : $d}]
            close $fh
        }
    }
    foreach {kind sub} {ent entropy/ci entx entropy/ci_extracted} {
        file mkdir [file join $dir {*}[split $sub /]]
        set lines {}
        set skip 0
        dict for {ct d} [dict get $files $kind] {
            if {$d eq "#remove"} { set skip 1; continue }
            if {$d eq "#garble"} { lappend lines "$top [join $ct { }] bank_H_mean \{0.995"; continue }
            dict for {k v} $d { lappend lines "$top [join $ct { }] $k $v" }
        }
        if {$skip} continue
        set fh [open [file join $dir {*}[split $sub /] entropy.txt] w]; puts $fh [join $lines \n]; close $fh
    }
}

set gdir [file join [ng::build_dir tests] spec_gate]
foreach {name edits expect} $cases {
    test gate_spec_$name {
        set dir [file join $gdir $name]
        write_case $dir [case_files $edits]
        # the check as make runs it: its own process, its exit status
        lassign [run_cmd env RASTAB_BUILD=$dir $tclsh $checker -form ci] st out
        # the rows of the same check, read in this process
        set keep [expr {[info exists ::env(RASTAB_BUILD)] ? $::env(RASTAB_BUILD) : ""}]
        set ::env(RASTAB_BUILD) $dir
        set rc [catch {sc::report $S ci} rep]
        if {$keep eq ""} { unset ::env(RASTAB_BUILD) } else { set ::env(RASTAB_BUILD) $keep }
        if {$rc} { return "the spec check stopped: $rep" }
        lassign $rep fails missing lines rows
        set printed [lrange [split $out \n] 2 end-1]
        set matched {}
        set wantnone 0
        foreach x $expect {
            lassign $x row view corner want
            if {$want eq "NONE"} { set wantnone 1 }
            set found 0
            set i 0
            foreach r $rows l [lrange $lines 1 end] {
                set c [expr {[dict get $r corner] eq "" ? "-" : [dict get $r corner]}]
                if {[dict get $r row] eq $row && [dict get $r view] eq $view && ($corner eq "*" || $corner eq $c)} {
                    incr found
                    lappend matched $i
                    if {[dict get $r status] ne $want} { return "$row $view $c: [dict get $r status], expected $want: $l" }
                    set pl [lindex $printed $i]
                    if {[string trimright $pl] ne [string trimright $l]} { return "the check's process printed '$pl' where its rows give '$l'" }
                    if {$want ne "PASS"} {
                        if {![regexp "^$row +$view +[expr {$c eq "-" ? "" : [string map {/ \\/} $c]}] " $pl]} { return "the line does not name $row $view $c: $pl" }
                        puts "  $pl"
                    }
                }
                incr i
            }
            if {!$found} { return "no verdict on $row $view $corner" }
        }
        # every line the case does not name keeps the base's verdict: PASS
        set i 0
        foreach r $rows l [lrange $lines 1 end] {
            if {$i ni $matched && [dict get $r status] ne "PASS"} { return "a line the case does not touch is [dict get $r status]: $l" }
            incr i
        }
        if {$st != $wantnone} { return "the check exited $st ([expr {$wantnone ? "a row without a measurement must give 1" : "every row measured must give 0"}]): [lindex [split $out \n] end]" }
    }
}

# --- the model's N required: the largest of its criteria, -1 when one is not reached
set py [file join [ng::build_dir] venv bin python]
test model_n_required_is_the_largest {
    set code "import sys; sys.path.insert(0, sys.argv\[1\]); import entropy as e
for ns in ((30, 65), (65, 30), (-1, 30), (30, -1), (64, 64)): print(e.n_required(ns))"
    lassign [run_cmd $py -c $code [file join $tl_root model]] st out
    puts "  n_required of (30, 65), (65, 30), (-1, 30), (30, -1), (64, 64): [join [split $out \n] {, }]"
    if {$st != 0} { return "the model did not run: $out" }
    if {[split [string trim $out] \n] ne {65 65 -1 -1 64}} { return "expected 65, 65, -1, -1, 64" }
}
test model_n_required_refuses_no_n {
    foreach bad {{(0, 30)} {(30, -2)} {()}} {
        lassign [run_cmd $py -c "import sys; sys.path.insert(0, sys.argv\[1\]); import entropy as e; print(e.n_required($bad))" [file join $tl_root model]] st out
        if {$st == 0} { return "n_required$bad gave $out" }
    }
}
done
