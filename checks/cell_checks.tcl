# checks/cell_checks.tcl -- checks of a lone cell at tt/27 C.
#
#   cellcheck::resolve S cells        both signs of a 10 ps skew: complementary
#                                     rails within half a clock period, Q follows
#                                     the sign (dt > 0, R released first: Q = 1)
#   cellcheck::nominal_balance S cells  mismatch-free balance point within 10 fs of 0
#   cellcheck::cross_check S cells ?opts? the balance point found by the search,
#                                     checked on its own: released at the point
#                                     plus and minus three resolutions, each copy
#                                     resolves to opposite rails, Q = 1 on the
#                                     plus side (a positive knob makes Q = 1);
#                                     opts (e.g. mismatch 1 seed 3 count 4) go to
#                                     both decks, so each copy is the same die
#
# Each returns a dict cell -> {ok 0/1 msg text value number}. The decks of all
# cells run as parallel ngspice processes.

source [file join [file dirname [info script]] .. bench balance_skew.tcl]

namespace eval cellcheck {
    variable skew 10e-12
    variable tol 10e-15
}

proc cellcheck::workdir {S what} {
    # a spec file of its own (RASTAB_SPEC) runs in its own directory
    set tag [file rootname [file tail [dict get $S _file]]]
    ng::build_dir checks $tag $what
}

proc cellcheck::resolve {S cells} {
    variable skew
    set vdd [spec::value $S supply vdd]
    set half [expr {0.5 / [spec::value $S clock freq]}]
    set decks {}
    foreach c $cells {
        set k [bal::to_knob $S $c $skew]
        lappend decks [bal::apply_deck $S $c [workdir $S resolve] $c [list $k [expr {-$k}]] tjudge $half]
    }
    set out [dict create]
    foreach c $cells r [ng::run_many $decks {q qn ok} 0 "resolve decks"] {
        set r [bal::trim $r]
        lassign [dict get $r q] qp qm
        lassign [dict get $r qn] qnp qnm
        set hi [expr {0.9 * $vdd}]; set lo [expr {0.1 * $vdd}]
        set ok [expr {$qp > $hi && $qnp < $lo && $qm < $lo && $qnm > $hi}]
        set msg [format "+10 ps: Q=%.3f QN=%.3f V; -10 ps: Q=%.3f QN=%.3f V (at %.1f ns after release)" \
            $qp $qnp $qm $qnm [expr {$half * 1e9}]]
        dict set out $c [dict create ok $ok msg $msg value [expr {$qp - $qm}]]
    }
    return $out
}

proc cellcheck::nominal_balance {S cells} {
    variable tol
    set decks {}
    foreach c $cells {
        lappend decks [bal::search_deck $S $c [workdir $S balance] $c]
    }
    set out [dict create]
    foreach c $cells r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "balance decks"] {
        set p [lindex [bal::balance_points $S $c $r] 0]
        set t [dict get $p time]
        set ok [expr {[dict get $p ok] && abs($t) <= $tol}]
        set msg [format "balance %.2f fs (limit %.0f fs) %s" [expr {$t * 1e15}] [expr {$tol * 1e15}] [dict get $p why]]
        dict set out $c [dict create ok $ok msg $msg value $t]
    }
    return $out
}

proc cellcheck::cross_check {S cells {opts {}}} {
    set vdd [spec::value $S supply vdd]
    set half [expr {0.5 / [spec::value $S clock freq]}]
    set tag [expr {[dict size $opts] ? "xcheck_[join [dict values $opts] _]" : "xcheck"}]
    set decks {}
    foreach c $cells {
        lappend decks [bal::search_deck $S $c [workdir $S $tag] ${c}_search {*}$opts]
    }
    set found [dict create]
    foreach c $cells r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "cross-check searches"] {
        dict set found $c [bal::balance_points $S $c $r]
    }
    set decks {}
    foreach c $cells {
        set res [dict get [bal::defaults $S $c] res]
        set pts [lmap p [dict get $found $c] { dict get $p knob }]
        foreach sign {1 -1} side {plus minus} {
            lappend decks [bal::apply_deck $S $c [workdir $S $tag] ${c}_$side \
                [lmap k $pts { expr {$k + $sign * 3 * $res} }] tjudge $half {*}$opts]
        }
    }
    set out [dict create]
    set rs [ng::run_many $decks {q qn ok} 0 "cross-check decks"]
    set i 0
    foreach c $cells {
        set rp [bal::trim [lindex $rs $i]]; set rm [bal::trim [lindex $rs [expr {$i + 1}]]]
        incr i 2
        set hi [expr {0.9 * $vdd}]; set lo [expr {0.1 * $vdd}]
        set ok 1; set msgs {}
        set res [dict get [bal::defaults $S $c] res]
        foreach p [dict get $found $c] qp [dict get $rp q] qnp [dict get $rp qn] qm [dict get $rm q] qnm [dict get $rm qn] {
            set good [expr {[dict get $p ok] && $qp > $hi && $qnp < $lo && $qm < $lo && $qnm > $hi}]
            if {!$good} { set ok 0 }
            lappend msgs [format "balance %+.3f ps: +3 res Q=%.2f QN=%.2f, -3 res Q=%.2f QN=%.2f V%s" \
                [expr {[dict get $p time] * 1e12}] $qp $qnp $qm $qnm [expr {$good ? "" : " WRONG"}]]
        }
        dict set out $c [dict create ok $ok msg [join $msgs {; }] \
            resolution [format "%.0f fs" [expr {[bal::to_time $S $c $res] * 1e15}]]]
    }
    return $out
}
