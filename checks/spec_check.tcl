# checks/spec_check.tcl -- every row of the spec table against its measured figure.
#
#   tclsh checks/spec_check.tcl ?-form ci|full?
#
# One line per spec row and corner: the limit, the row as the specification
# states it, the measured value, the margin, PASS/FAIL. A figure that misses its
# limit is reported FAIL and goes to the unmet list (checks/unmet.tcl); it does
# not make the check fail. A row without a measurement (a bench that did not
# run or did not write its result) is NONE, and only that gives exit status 1.
# The figures come from the results
# the benches wrote under build/ (RASTAB_BUILD):
#   bank_current, leakage, startup   build/results/bank_<form>/<top>_<corner>_<temp>.tcl
#   entropy, bank_size               build/entropy/<form>/entropy.txt
#   entropy (extracted)              build/entropy/<form>_extracted/entropy.txt
#   skew_mean                        build/results/<form>/<top>_<corner>_<temp>.tcl
#   cell_area, skew_extracted        build/results/layout/<top>.tcl (the lone cell)
#   skew_extracted (array)           build/results/bank_layout/<top>.tcl (cells in the bank)
#   bank_current, leakage, startup   build/results/bank_<form>_extracted/ (the extracted bank)
# All for the spec's bank topology.

source [file join [file dirname [info script]] .. bench ngspice.tcl]

namespace eval sc {}

proc sc::read_dict {f} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set d [read $fh]; close $fh
    if {[catch {dict size $d}]} { return "" }
    return $d
}

# A bank result, only if it was measured at the spec's N.
proc sc::bank_result {f N} {
    set d [read_dict $f]
    if {$d eq "" || ![dict exists $d N] || [dict get $d N] != $N} { return "" }
    return $d
}

proc sc::entropy_table {form} {
    set f [file join [ng::build_dir entropy $form] entropy.txt]
    set d [dict create]
    if {![file readable $f]} { return $d }
    set fh [open $f]; set t [read $fh]; close $fh
    # every line "cell corner temp key value": a table with a line of any
    # other form is not read at all (its figures are not measurements)
    foreach line [split [string trim $t] \n] {
        if {[catch {llength $line} n] || $n != 5} { return [dict create] }
        lassign $line c corner temp k v
        dict set d [list $c $corner $temp] $k $v
    }
    return $d
}

# Compare: returns {pass margin}.
proc sc::judge {cmp limit x} {
    switch $cmp {
        le    { list [expr {$x <= $limit}] [expr {$limit - $x}] }
        ge    { list [expr {$x >= $limit}] [expr {$x - $limit}] }
        absle { list [expr {abs($x) <= $limit}] [expr {$limit - abs($x)}] }
    }
}

proc sc::fmt {x} {
    if {![string is double -strict $x]} { return $x }
    if {$x == 0} { return 0 }
    format %.4g $x
}

# What a figure of each unit can be: a finite number, and (by what the unit
# measures) min {bound inclusive} and integer. A figure outside is not a
# measurement (a bench that wrote a wrong number), never judged.
variable sc::domain {
    uA     {min {0 0}}
    nA     {min {0 0}}
    cycles {min {1 1} integer 1}
    cells  {min {1 1} integer 1}
    um^2   {min {0 0}}
    bit    {min {0 1} max {1 1}}
    Sigma  {}
}

# Why x cannot be a figure in unit u ("" when it can).
proc sc::refuse {x u} {
    variable domain
    if {![dict exists $domain $u]} { return "no domain for unit '$u'" }
    if {![string is double -strict $x]} { return "not a number: '$x'" }
    if {![finite $x]} { return "not finite: $x" }
    set d [dict get $domain $u]
    if {[dict exists $d min]} {
        lassign [dict get $d min] m incl
        if {$incl ? $x < $m : $x <= $m} { return "[expr {$x < 0 ? "negative" : ($x == 0 ? "zero" : "under $m")}]: $x $u" }
    }
    if {[dict exists $d max]} {
        lassign [dict get $d max] m incl
        if {$incl ? $x > $m : $x >= $m} { return "above $m: $x $u" }
    }
    if {[dict exists $d integer] && $x != round($x)} { return "not a whole number: $x $u" }
    return ""
}

# A number of a result file, "" when it is missing (a key absent, a dict of
# another kind).
proc sc::num {d args} {
    if {$d ne "" && [dict exists $d {*}$args]} { return [dict get $d {*}$args] }
    return ""
}

# A finite number (Tcl reads NaN and Inf as doubles too).
proc sc::finite {x} {
    expr {[string is double -strict $x] && ![string match -nocase *nan* $x] && ![string match -nocase *inf* $x]}
}

# x times k when x is a finite number, else x unchanged (the verdict refuses it).
proc sc::scaled {x k} {
    if {[finite $x]} { return [expr {$x * $k}] }
    return $x
}

# a over b, b a spread (finite, non-zero); a unchanged when it is not a finite
# number (the verdict refuses it); "" when b is not such a spread.
proc sc::ratio {a b} {
    if {![finite $b] || $b == 0} { return "" }
    if {[finite $a]} { return [expr {$a / $b}] }
    return $a
}

# The worst of a list of {key value} by a verdict's sense: max (the largest),
# min (the smallest) or absmax (the largest magnitude). Returns {key value}. A
# value that is no figure of the unit (sc::refuse: missing, not finite, out of
# its domain) is the worst of all: it is returned, first found, to be refused
# by the verdict, never hidden behind a larger or smaller one.
proc sc::worst {sense unit pairs} {
    set w ""
    foreach p $pairs {
        lassign $p k v
        if {$v eq "" || [refuse $v $unit] ne ""} { return $p }
        if {$w eq ""} { set w $p; continue }
        set u [lindex $w 1]
        switch $sense {
            max    { if {$v > $u} { set w $p } }
            min    { if {$v < $u} { set w $p } }
            absmax { if {abs($v) > abs($u)} { set w $p } }
        }
    }
    return $w
}

# Measured figures: list of {row view corner value note ?also?} (value "" = no
# measurement; "> n" = above n, the largest the model searched; also: {bound
# what}, an upper bound beside the row's limit). Every figure is read from the
# result files the benches wrote and scaled here to the row's unit.
# Views: sch (schematic cell or bank), ext (the extracted lone
# cell, or the extracted bank laid out whole), array (cells inside the
# extracted bank), lay (layout).
proc sc::measure {S form} {
    set top [dict get $S bank topology]
    set N [spec::value $S bank N]
    set corners [spec::corner_list $S [expr {$form eq "full" ? "all" : "ci"}]]
    set ent [entropy_table $form]
    set lay [read_dict [file join [ng::build_dir results layout] $top.tcl]]
    set blay [read_dict [file join [ng::build_dir results bank_layout] $top.tcl]]
    if {$blay ne "" && (![dict exists $blay cells] || [dict get $blay cells] != $N)} { set blay "" }
    set out {}
    set nreq {}
    set startup {}
    # the schematic's balance knob in seconds (StrongARM: volts, dv t_edge / VDD)
    set k2t [expr {[dict get $S cells $top kind] eq "latch" ? 1.0 : [spec::value $S clock edge] / [spec::value $S supply vdd]}]
    foreach ct $corners {
        lassign $ct corner temp
        set b [bank_result [file join [ng::build_dir results bank_$form] ${top}_${corner}_$temp.tcl] $N]
        set ch [read_dict [file join [ng::build_dir results $form] ${top}_${corner}_$temp.tcl]]
        set e [expr {[dict exists $ent [list $top $corner $temp]] ? [dict get $ent [list $top $corner $temp]] : ""}]
        # bank current (A in the result, uA in the row)
        lappend out [list bank_current sch $ct [scaled [num $b i_avg] 1e6] "N = $N"]
        lappend startup [list sch $ct $b]
        # entropy at the spec's N: the lower of the two recomputed means
        lappend out [entropy_figure sch $ct $e $N ""]
        lappend nreq [list $ct [n_req $e]]
        # systematic skew in units of Sigma: the Monte Carlo mean over its spread
        set m [num $ch mean]; set sg [num $ch Sigma]
        set x [ratio $m $sg]
        lappend out [list skew_mean sch $ct $x [expr {[finite $x] ? [format "mean %.3f ps, Sigma %.3f ps, %s samples" [expr {$m*1e12}] [expr {$sg*1e12}] [num $ch samples]] : ""}]]
        # extracted skew over this corner's Sigma: the lone extracted cell, and
        # the worst of the cells probed inside the extracted bank
        set x ""
        set note "no extracted result"
        set xs [num $lay extracted_skew $ct]
        if {$xs ne ""} {
            set x [ratio $xs $sg]
            if {[finite $x]} {
                set bn [num $ch balance_nominal]
                set note [format "extracted cell balance %.3f ps (schematic %s ps)" [expr {$xs*1e12}] \
                    [expr {[finite $bn] ? [format %.3f [expr {$bn * $k2t * 1e12}]] : "-"}]]
            }
        }
        lappend out [list skew_extracted ext $ct $x $note]
        set x ""
        set note "no result of the bank layout"
        if {$blay ne "" && [dict exists $blay array_skew]} {
            set pairs {}
            dict for {k d} [dict get $blay array_skew] { lappend pairs [list $k [num $d $ct]] }
            lassign [worst absmax Sigma $pairs] wk wv
            set x [ratio $wv $sg]
            if {[finite $x]} {
                set note [format "worst of cells %s in the bank: cell %s, %.3f ps" \
                    [join [dict keys [dict get $blay array_skew]] ,] $wk [expr {$wv*1e12}]]
            } elseif {![finite $sg] || $sg == 0} {
                set note "no Sigma of the schematic cell at [join $ct /]"
            } elseif {[llength $pairs]} {
                set note "cell $wk in the bank: no figure at [join $ct /]"
            }
        }
        lappend out [list skew_extracted array $ct $x $note]
    }
    # the extracted bank: every corner in the full form, tt/27 C in the CI form
    set xcorners [expr {$form eq "full" ? $corners : [list {tt 27}]}]
    foreach ct $xcorners {
        lassign $ct corner temp
        set b [bank_result [file join [ng::build_dir results bank_${form}_extracted] ${top}_${corner}_$temp.tcl] $N]
        lappend out [list bank_current ext $ct [scaled [num $b i_avg] 1e6] "N = $N, the bank laid out and extracted (R+C)"]
        lappend startup [list ext $ct $b]
    }
    # entropy of the extracted cell (its own Monte Carlo and noise skew, make
    # characterize -view both): tt/27 C in the CI form, every corner in the full
    set xent [entropy_table ${form}_extracted]
    foreach ct $xcorners {
        lassign $ct corner temp
        set e [expr {[dict exists $xent [list $top $corner $temp]] ? [dict get $xent [list $top $corner $temp]] : ""}]
        lappend out [entropy_figure ext $ct $e $N "the extracted cell; "]
    }
    # bank size: the N the entropy criterion needs, its worst (largest) over
    # the corners; a corner not reached within the model's nmax is above all
    set pairs [lmap p $nreq { lassign $p ct n; list $ct [if {[string match ">*" $n]} { list Inf } else { set n }] }]
    set wct [lindex [worst max cells $pairs] 0]
    set worst ""
    foreach p $nreq { if {[lindex $p 0] eq $wct} { set worst [lindex $p 1] } }
    # the bank must also hold what it needs: the spec's N at or above it
    lappend out [list bank_size sch $wct $worst "required by bank.criterion [dict get $S bank criterion]; spec N = $N" [list $N "the spec's N"]]
    # leakage at tt/27 only, schematic and extracted bank (A in the result)
    foreach {view sub} [list sch bank_$form ext bank_${form}_extracted] {
        set b [bank_result [file join [ng::build_dir results $sub] ${top}_tt_27.tcl] $N]
        set r [num $b i_en_low_running]
        lappend out [list leakage $view {tt 27} [scaled [num $b leak_static] 1e9] \
            [expr {[finite $r] ? [format "clock stopped; %.2f uA with the clock running" [expr {$r*1e6}]] : ""}]]
    }
    # startup: the worst (largest) corner of each view; a VALID that rose
    # before the first valid bit is not a start-up figure
    foreach view {sch ext} {
        set pairs {}
        set early ""
        foreach s $startup {
            lassign $s v ct b
            if {$v ne $view} continue
            lappend pairs [list $ct [num $b startup_cycles]]
            if {$early eq "" && [num $b valid_early] ni {0 ""}} { set early $ct }
        }
        lassign [worst max cycles $pairs] wct w
        # the line names the corner whose VALID rose early
        if {$early ne ""} { set w ""; set wct $early }
        lappend out [list startup $view $wct $w \
            [expr {$early ne "" ? "VALID rose before the first valid bit" : ($w eq "" ? "no bank result" : "worst corner")}]]
    }
    # area
    lappend out [list cell_area lay {} [num $lay area] "KLayout box of the GDS of $top"]
    return $out
}

# The entropy figure of one view and corner from an entropy-table entry e:
# the lower of the two recomputed means at the spec's N.
proc sc::entropy_figure {view ct e N what} {
    if {$e eq "" || [num $e bank_N] != $N || [num $e bank_H_mean] eq "" || [num $e bank_H_mean_gauss] eq ""} {
        return [list entropy $view $ct "" "no entropy figure [expr {$what eq "" ? "" : "of [string trimright $what {; }] "}]at N = $N"]
    }
    lassign [worst min bit [list [list resampled [dict get $e bank_H_mean]] [list gaussian [dict get $e bank_H_mean_gauss]]]] which h
    set p01 [num $e bank_H_p01]; set y [num $e bank_yield]
    list entropy $view $ct $h [format "N = %d; %s%s mean; 1st-percentile bank %s, %s %% of banks >= limit" $N $what $which \
        [expr {[finite $p01] ? [format %.4f $p01] : "-"}] [expr {[finite $y] ? [format %.1f [expr {100 * $y}]] : "-"}]]
}

# The N the bank-size criterion needs from an entropy-table entry: the model's
# N_req, "> nmax" when not reached within its nmax (-1), "" when absent.
proc sc::n_req {e} {
    set n [num $e N_req]
    if {$n ne "-1"} { return $n }
    set m [num $e nmax]
    # (a figure is returned as it stands, never through expr: a NaN would stop it)
    return [expr {[string is integer -strict $m] ? [spec::ncells $n $m] : ""}]
}

# Returns {fails missing lines rows}: rows is one dict per line (row view
# corner limit measured status note), for the unmet list.
proc sc::report {S form} {
    verdicts $S [measure $S $form]
}

# The verdict on a list of measured figures (what sc::measure returns). A
# figure outside its unit's domain (sc::refuse) is NONE, never judged.
proc sc::verdicts {S measured} {
    set lim [dict get $S limits]
    set fails 0
    set missing 0
    set lines {}
    set rows {}
    lappend lines [format "%-15s %-5s %-8s %-16s %-24s %-14s %-14s %-6s %s" row view corner limit "as stated" measured margin result note]
    foreach m $measured {
        lassign $m row view ct x note also
        set r [dict get $lim $row]
        set u [dict get $r unit]
        set cmp [dict get $r cmp]
        set L [dict get $r limit]
        set lstr "[dict get {le <= ge >= absle |x|<=} $cmp] $L"
        set why [expr {$x eq "" ? "" : [refuse $x $u]}]
        if {[regexp {^> (\d+)$} $x -> above]} {
            # above the largest N the model searched: not met when that is
            # already past the limit (and past the bound beside it)
            set bound [expr {$also ne "" ? min($L, [lindex $also 0]) : $L}]
            if {$cmp eq "le" && $above >= $bound} {
                set res FAIL; set margin "-"; set xs "> $above $u"
                incr fails
            } else {
                set res NONE; set margin "-"; set xs "none"
                set note "$note; not measured: above $above, which does not settle $lstr"
                incr missing
            }
        } elseif {$x eq "" || $why ne ""} {
            set res NONE; set margin "-"; set xs "none"
            if {$why ne ""} { set note "$note; not measured: $why" }
            incr missing
        } else {
            lassign [judge $cmp $L $x] ok margin
            # a second upper bound some rows carry (bank_size: the spec's N)
            if {$also ne ""} {
                lassign $also bound what
                if {$x > $bound} {
                    set ok 0
                    set margin [expr {min($margin, $bound - $x)}]
                    set note "$note; ABOVE $what"
                }
            }
            set res [expr {$ok ? "PASS" : "FAIL"}]
            if {!$ok} { incr fails }
            set xs "[fmt $x] $u"
            set margin "[fmt $margin] $u"
        }
        lappend lines [format "%-15s %-5s %-8s %-16s %-24s %-14s %-14s %-6s %s" $row $view [join $ct /] "$lstr $u" \
            [dict get $r text] $xs $margin $res $note]
        lappend rows [dict create row $row view $view corner [join $ct /] limit "$lstr $u" measured $xs status $res note $note]
    }
    list $fails $missing $lines $rows
}

if {[info exists argv0] && [file tail $argv0] eq "spec_check.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create form ci] $argv]
    lassign [sc::report $S [dict get $o form]] fails missing lines
    puts "spec check ([dict get $o form]): [dict get $S bank topology] bank, N = [spec::value $S bank N], results in [ng::build_dir]"
    foreach l $lines { puts $l }
    if {$missing} {
        puts "spec check: $missing row(s) without a measurement (NONE), $fails not met"
    } elseif {$fails} {
        puts "spec check: every row measured; $fails not met (the unmet list)"
    } else {
        puts "spec check: every row measured and met"
    }
    exit [expr {$missing ? 1 : 0}]
}
