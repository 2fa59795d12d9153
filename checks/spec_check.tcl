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
    foreach line [split [string trim $t] \n] {
        if {[llength $line] == 5} {
            lassign $line c corner temp k v
            dict set d [list $c $corner $temp] $k $v
        }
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

# Measured figures: list of {row view corner value note ?also?} (value "" = no
# measurement; also: {bound what}, an upper bound beside the row's limit).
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
        # bank current (uA)
        lappend out [list bank_current sch $ct [expr {$b ne "" ? [dict get $b i_avg] * 1e6 : ""}] "N = $N"]
        lappend startup [list sch $ct $b]
        # entropy at the spec's N: the lower of the two recomputed means
        if {$e ne "" && [dict exists $e bank_H_mean] && [dict get $e bank_N] == $N} {
            set h [expr {min([dict get $e bank_H_mean], [dict get $e bank_H_mean_gauss])}]
            lappend out [list entropy sch $ct $h [format "N = %d; 1st-percentile bank %.4f, %.1f %% of banks >= limit" $N [dict get $e bank_H_p01] [expr {100 * [dict get $e bank_yield]}]]]
            lappend nreq [list [dict get $e N_req] $ct]
        } else {
            lappend out [list entropy sch $ct "" "no entropy figure at N = $N"]
            lappend nreq [list "" $ct]
        }
        # systematic skew in units of Sigma
        lappend out [list skew_mean sch $ct [expr {$ch ne "" ? [dict get $ch mean_over_Sigma] : ""}] \
            [expr {$ch ne "" ? [format "mean %.3f ps, Sigma %.3f ps, %d samples" [expr {[dict get $ch mean]*1e12}] [expr {[dict get $ch Sigma]*1e12}] [dict get $ch samples]] : ""}]]
        # extracted skew over this corner's Sigma: the lone extracted cell, and
        # the worst of the cells probed inside the extracted bank
        set x ""
        set note "no extracted result"
        if {$lay ne "" && $ch ne "" && [dict exists $lay extracted_skew $ct]} {
            set x [expr {[dict get $lay extracted_skew $ct] / [dict get $ch Sigma]}]
            set note [format "extracted cell balance %.3f ps (schematic %.3f ps)" [expr {[dict get $lay extracted_skew $ct]*1e12}] \
                [expr {([dict exists $ch balance_nominal] ? [dict get $ch balance_nominal] : 0.0) * $k2t * 1e12}]]
        }
        lappend out [list skew_extracted ext $ct $x $note]
        set x ""
        set note "no result of the bank layout"
        if {$blay ne "" && $ch ne "" && [dict exists $blay array_skew]} {
            set worst ""
            dict for {k d} [dict get $blay array_skew] {
                if {![dict exists $d $ct]} { set worst ""; break }
                set t [dict get $d $ct]
                if {$worst eq "" || abs($t) > abs([lindex $worst 1])} { set worst [list $k $t] }
            }
            if {$worst ne ""} {
                set x [expr {[lindex $worst 1] / [dict get $ch Sigma]}]
                set note [format "worst of cells %s in the bank: cell %d, %.3f ps" \
                    [join [dict keys [dict get $blay array_skew]] ,] [lindex $worst 0] [expr {[lindex $worst 1]*1e12}]]
            }
        }
        lappend out [list skew_extracted array $ct $x $note]
    }
    # the extracted bank: every corner in the full form, tt/27 C in the CI form
    set xcorners [expr {$form eq "full" ? $corners : [list {tt 27}]}]
    foreach ct $xcorners {
        lassign $ct corner temp
        set b [bank_result [file join [ng::build_dir results bank_${form}_extracted] ${top}_${corner}_$temp.tcl] $N]
        lappend out [list bank_current ext $ct [expr {$b ne "" ? [dict get $b i_avg] * 1e6 : ""}] "N = $N, the bank laid out and extracted (R+C)"]
        lappend startup [list ext $ct $b]
    }
    # entropy of the extracted cell (its own Monte Carlo and noise skew, make
    # characterize -view both): tt/27 C in the CI form, every corner in the full
    set xent [entropy_table ${form}_extracted]
    foreach ct $xcorners {
        lassign $ct corner temp
        set e [expr {[dict exists $xent [list $top $corner $temp]] ? [dict get $xent [list $top $corner $temp]] : ""}]
        if {$e ne "" && [dict exists $e bank_H_mean] && [dict get $e bank_N] == $N} {
            set h [expr {min([dict get $e bank_H_mean], [dict get $e bank_H_mean_gauss])}]
            lappend out [list entropy ext $ct $h [format "N = %d, the extracted cell; 1st-percentile bank %.4f, %.1f %% of banks >= limit" $N [dict get $e bank_H_p01] [expr {100 * [dict get $e bank_yield]}]]]
        } else {
            lappend out [list entropy ext $ct "" "no entropy figure of the extracted cell at N = $N"]
        }
    }
    # bank size: the N the entropy criterion needs, worst corner (-1: not reached)
    set worst ""; set wct ""
    foreach p $nreq {
        lassign $p n ct
        if {$n eq ""} { set worst ""; set wct $ct; break }
        if {$n < 0} { set n Inf }
        if {$worst eq "" || $n > $worst} { set worst $n; set wct $ct }
    }
    # the bank must also hold what it needs: the spec's N at or above it
    lappend out [list bank_size sch $wct $worst "required by bank.criterion [dict get $S bank criterion]; spec N = $N" [list $N "the spec's N"]]
    # leakage at tt/27 only, schematic and extracted bank
    foreach {view sub} [list sch bank_$form ext bank_${form}_extracted] {
        set b [bank_result [file join [ng::build_dir results $sub] ${top}_tt_27.tcl] $N]
        lappend out [list leakage $view {tt 27} [expr {$b ne "" ? [dict get $b leak_static] * 1e9 : ""}] \
            [expr {$b ne "" ? [format "clock stopped; %.2f uA with the clock running" [expr {[dict get $b i_en_low_running]*1e6}]] : ""}]]
    }
    # startup: the worst corner of each view
    foreach view {sch ext} {
        set w ""; set wct ""; set early 0; set missing 0
        foreach s $startup {
            lassign $s v ct b
            if {$v ne $view} continue
            if {$b eq ""} { set missing 1; set wct $ct; break }
            set n [dict get $b startup_cycles]
            if {$w eq "" || $n > $w} { set w $n; set wct $ct }
            set early [expr {$early || [dict get $b valid_early]}]
        }
        if {$missing} { set w "" }
        lappend out [list startup $view $wct [expr {$early ? "" : $w}] \
            [expr {$early ? "VALID rose before the first valid bit" : ($missing ? "no bank result" : "worst corner")}]]
    }
    # area
    lappend out [list cell_area lay {} [expr {$lay ne "" && [dict exists $lay area] ? [dict get $lay area] : ""}] "KLayout box of the GDS of $top"]
    return $out
}

# Returns {fails missing lines rows}: rows is one dict per line (row view
# corner limit measured status note), for the unmet list.
proc sc::report {S form} {
    verdicts $S [measure $S $form]
}

# The verdict on a list of measured figures (what sc::measure returns; the
# tests plant figures here to see every limit judged on both sides).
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
        set lstr "[dict get {le <= ge >= absle |x|<=} $cmp] [dict get $r limit]"
        if {$x eq "Inf"} {
            # the entropy model found no N up to its largest: measured, not met
            set res FAIL; set margin "-"; set xs "> nmax"
            incr fails
        } elseif {$x eq "" || ![string is double -strict $x]} {
            set res NONE; set margin "-"; set xs "none"
            incr missing
        } else {
            lassign [judge $cmp [dict get $r limit] $x] ok margin
            # a second upper bound some rows carry (bank_size: the spec's N)
            if {$also ne ""} {
                lassign $also bound what
                if {$x > $bound} {
                    set ok 0
                    set margin [expr {$bound - $x}]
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
