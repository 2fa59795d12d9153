# bench/regeneration.tcl -- the regeneration time constant tau of a cell, by
# simulation: the mismatch-free cell released with its balance knob a small
# distance d from its balance point (0: the symmetric cell balances within the
# 10 fs resolution, a test in tests/test_cells.tcl) resolves later the smaller d is, by
# tau ln(1/d) in the exponential regime. Copies at d = 2, 0.5, 0.125 and
# 0.03125 ps (time equivalents; both signs), the instant each copy's outputs
# are VDD/2 apart, and tau = minus the slope of that instant against ln d
# (least squares over both signs). The cross-check of the hand analysis' tau.
#
#   tclsh bench/regeneration.tcl ?-cell nor? ?-corner tt? ?-temp 27?

source [file join [file dirname [info script]] balance_skew.tcl]

namespace eval regen {
    variable ds {2e-12 0.5e-12 0.125e-12 0.03125e-12}
}

proc regen::deck {S cell dir corner temp} {
    variable ds
    set vdd [spec::value $S supply vdd]
    set knobs {}
    foreach d $ds { lappend knobs [bal::to_knob $S $cell $d] [bal::to_knob $S $cell [expr {-$d}]] }
    set n [llength $knobs]
    set o [dict merge [bal::defaults $S $cell] [dict create count $n corner $corner temp $temp]]
    set tend [expr {[dict get $o t0] + 2e-9}]
    set ctl [list ".control" "set num_threads=1" [bal::init_lines $n kv tr]]
    set i 0
    foreach k $knobs { lappend ctl "let const.kv\[$i\] = $k"; incr i }
    lappend ctl [bal::apply_lines $S $cell $o] "tran 1e-12 $tend 0 [dict get $o maxstep]"
    set i 0
    foreach k $knobs {
        # a positive knob resolves Q high, a negative one QN high
        set v [expr {$k > 0 ? "v(q$i) - v(qn$i)" : "v(qn$i) - v(q$i)"}]
        lappend ctl "let dq$i = $v" "meas tran mt when dq$i=[expr {$vdd / 2}] cross=1" "let const.tr\[$i\] = mt - [dict get $o t0]"
        incr i
    }
    lappend ctl {echo "RESULT tr $&tr"} "echo \"RESULT count $n\"" ".endc"
    set text [join [list [ng::header $S "rastab $cell regeneration" $corner $temp 0] \
        [bal::netlist $S $cell $o] [join $ctl \n]] \n]
    ng::write_deck $dir ${cell}_regen $text
}

# tau (s) of each cell from one pool of runs: dict cell -> {tau times ds}.
proc regen::measure {S cells {corner tt} {temp 27}} {
    variable ds
    set decks [lmap c $cells { deck $S $c [ng::build_dir regeneration ${corner}_$temp] $corner $temp }]
    set out [dict create]
    foreach c $cells r [ng::run_many $decks {tr} 0 "regeneration decks"] {
        set ys [dict get [bal::trim $r] tr]
        # least squares of t against ln d, both signs pooled
        set xs {}
        foreach d $ds { lappend xs [expr {log($d)}] [expr {log($d)}] }
        set n [llength $xs]
        set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
        set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
        set sxy 0.0; set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
        }
        dict set out $c [dict create tau [expr {-$sxy / $sxx}] times $ys ds $ds]
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "regeneration.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create cell nor corner tt temp 27] $argv]
    set r [regen::measure $S [dict get $o cell] [dict get $o corner] [dict get $o temp]]
    dict for {c v} $r {
        puts [format "%s: tau %.1f ps; resolution %s ps at d = %s ps" $c [expr {[dict get $v tau] * 1e12}] \
            [lmap t [dict get $v times] { format %.0f [expr {$t * 1e12}] }] [lmap d [dict get $v ds] { expr {$d * 1e12} }]]
    }
}
