# checks/cell_checks.tcl -- milestone-1 checks of a lone cell at tt/27 C.
#
#   cellcheck::resolve S cells        both signs of a 10 ps skew: complementary
#                                     rails within half a clock period, Q follows
#                                     the sign (dt > 0, R released first: Q = 1)
#   cellcheck::nominal_balance S cells  mismatch-free balance point within 10 fs of 0
#
# Each returns a dict cell -> {ok 0/1 msg text value number}. The decks of all
# cells run as parallel ngspice processes.

source [file join [file dirname [info script]] .. bench balance_skew.tcl]

namespace eval cellcheck {
    variable skew 10e-12
    variable tol 10e-15
}

proc cellcheck::workdir {S what} {
    # a planted-fault spec runs in its own directory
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
