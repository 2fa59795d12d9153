# bench/xor_check.tcl -- transistor-level cross-check of the piling-up lemma
# ("Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators", sect. 3, Eq. 1) on small XOR banks.
#
# One deck: four mismatched cells (tt_mm, one seed) at tt/27 C feeding a tree of
# three sky130_fd_sc_hd__xor2_1: the first gate's output (cells 0-1) is the
# two-input bank, the root (cells 0-3) the four-input bank. With the noise
# switched off the deck first finds every
# cell's own balance point (bisection); it then sets each cell's skew to its
# balance point plus u sigma_n (u fixed per cell, so that P(Q=1) = Phi(u) is
# neither 0 nor 1 and the check says something), switches the noise on and
# runs `cycles` evaluations at the spec clock. From the same cycles: each cell's
# measured p_i, the trees' measured P(X = 1), the piling-up prediction
# (1 - prod(1 - 2 p_i)) / 2, and the XOR of the recorded cell outcomes, which
# must equal the transistor-level tree's output in every cycle.
# Several decks (same mismatch seed, other noise seeds) run in parallel and
# their cycles are pooled.
#
#   tclsh bench/xor_check.tcl ?-cell nor? ?-cycles 700? ?-decks 4?

source [file join [file dirname [info script]] noise_skew.tcl]
source [file join [file dirname [info script]] characterize.tcl]

namespace eval xorc {
    # cell lists of the banks (the first is a sub-tree of the second) and each
    # cell's skew from its balance point in units of sigma_n: biased cells
    # (P(Q=1) 0.014 to 0.98 as targets) give XOR outputs far from 1/2, where
    # the lemma's product is tested hardest and the standard error of 480
    # evaluations stays under 0.02 even if the cells' measured bias falls 20 %
    # short of its target (N = 4: P(1) about 0.12, standard error 0.015)
    variable banks {{0 1} {0 1 2 3}}
    variable u {-2.0 2.1 -2.2 2.0}
    variable mm_seed 3
    # the transient's largest step: inside each release's noise window the
    # sources' own points (every noise::ts) set the steps; between windows the
    # cells are at rest or settled and the step may grow to this (a test holds
    # every outcome to the run with noise::ts everywhere)
    variable maxstep 50e-12
}

proc xorc::hd_spice {} {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $f]} { ng::die "sky130_fd_sc_hd spice netlist not found: $f" }
    return $f
}

# The characterization of the cell at tt/27 (CI form, or the full one where
# only that was run): sigma_n (knob units) and its noise density profile.
proc xorc::char_result {S cell} {
    set f [file join [char::result_dir ci] ${cell}_tt_27.tcl]
    if {![file readable $f]} { set f [file join [char::result_dir full] ${cell}_tt_27.tcl] }
    if {![file readable $f]} { ng::die "no characterization result $f (run 'make characterize')" }
    set fh [open $f]; set r [read $fh]; close $fh
    set pf [dict get $r noise_profile]
    if {![file readable $pf]} { ng::die "no noise profile $pf (run 'make characterize')" }
    set fh [open $pf]; set prof [read $fh]; close $fh
    list [bal::to_knob $S $cell [dict get $r sigma_n]] $prof
}

proc xorc::deck {S cell dir name cycles noise_seed sig_knob prof} {
    variable banks; variable u; variable mm_seed
    set vdd [spec::value $S supply vdd]
    set period [expr {1.0 / [spec::value $S clock freq]}]
    set n [llength $u]
    set o [dict merge [bal::defaults $S $cell] [dict create count $n mismatch 1 seed $mm_seed \
        period $period width [expr {$period / 2}]]]
    set t0 [dict get $o t0]
    # the trees
    set L [list [bal::netlist $S $cell $o] ".include [hd_spice]"]
    set cd [ng::hd_pin_cap dfxtp_1 D]
    lappend L "XG01 q0 q1 0 0 vdd vdd x01 sky130_fd_sc_hd__xor2_1" \
              "XG23 q2 q3 0 0 vdd vdd x23 sky130_fd_sc_hd__xor2_1" \
              "XG03 x01 x23 0 0 vdd vdd x03 sky130_fd_sc_hd__xor2_1" \
              "CX03 x03 0 $cd"
    set outs {x01 x03}
    # noise (switchable), along each release as in the noise-skew bench
    set releases {}
    for {set k 0} {$k < $cycles} {incr k} { lappend releases [expr {$t0 + $k * $period}] }
    lappend L [noise::source_lines $S $cell $n $prof $releases $noise_seed 1]
    # control: search with the noise off, set the skews, run with the noise on
    set ctl [list ".control" "set num_threads=1" [bal::seed_lines $o] "alter VNSC dc = 0" \
        [bal::search_lines $S $cell $o] [bal::init_lines $n uu]]
    set i 0
    foreach x $u { lappend ctl "let const.uu\[$i\] = $x"; incr i }
    set cyc {}
    for {set k 0} {$k < $cycles} {incr k} { lappend cyc c$k }
    lappend ctl "let const.kv = (lo + hi)/2 + uu * $sig_knob" "alter VNSC dc = 1" \
        [bal::init_lines $n undx {*}$cyc] [bal::apply_lines $S $cell $o] \
        "tran $::noise::ts [expr {$t0 + ($cycles - 1) * $period + $period / 2 - 0.3e-9 + 20e-12}] 0 $::xorc::maxstep"
    for {set k 0} {$k < $cycles} {incr k} {
        set tj [expr {$t0 + $k * $period + [nskew::tjudge $S $cell]}]
        for {set i 0} {$i < $n} {incr i} {
            lappend ctl "meas tran mq find v(q$i) at=$tj" "meas tran mqn find v(qn$i) at=$tj" \
                "let const.c$k\[$i\] = mq gt mqn" "let const.undx\[$i\] = undx\[$i\] + (abs(mq - mqn) lt 1e-6)"
        }
        # the trees are read just before the cells reset (half a period after
        # the release): a cell that leaves its metastable point late keeps the
        # sign it had at tj but may reach a rail, and the tree, after tj
        set tx [expr {$t0 + $k * $period + $period / 2 - 0.3e-9}]
        set xs {}
        foreach x $outs {
            lappend ctl "meas tran mx$x find v($x) at=$tx"
            lappend xs "\$&mx$x"
        }
        lappend ctl "echo \"RESULT c$k \$&c$k\"" "echo \"RESULT x$k [join $xs { }]\""
    }
    lappend ctl {echo "RESULT undx $&undx"} ".endc"
    set text [join [list [ng::header $S "rastab $cell XOR bank cross-check" tt 27 1] [join $L \n] [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# Simulate: returns {cells xors}, one list per cycle of every cell's outcome
# and every tree's output bit, pooled over the decks.
proc xorc::simulate {S cell cycles decks} {
    variable u
    set vdd [spec::value $S supply vdd]
    lassign [char_result $S $cell] sig prof
    set dir [ng::build_dir xor_check $cell]
    set per [expr {int(ceil(double($cycles) / $decks))}]
    set ds {}
    for {set d 0} {$d < $decks} {incr d} { lappend ds [deck $S $cell $dir part$d $per [expr {100 + $d}] $sig $prof] }
    set n [llength $u]
    set cells {}; set xors {}
    foreach d $ds r [ng::run_many $ds {lo hi undx} 0 "xor banks"] {
        set r [bal::trim $r]
        foreach p [bal::balance_points $S $cell $r] {
            if {![dict get $p ok]} { ng::die "balance search failed in $d: [dict get $p why]" }
        }
        foreach x [dict get $r undx] { if {$x > 0} { ng::die "undecided evaluations in $d" } }
        for {set k 0} {$k < $per} {incr k} {
            lappend cells [lrange [dict get $r c$k] 0 [expr {$n - 1}]]
            lappend xors [lmap v [dict get $r x$k] { expr {$v > $vdd / 2 ? 1 : 0} }]
        }
    }
    list $cells $xors
}

# Evaluate the pooled cycles. Returns a list of dicts, one per bank: N, p
# (measured per cell), meas, pred, se, ok, logic_errors.
proc xorc::evaluate {raw} {
    variable banks; variable u
    lassign $raw cells xors
    set R [llength $cells]
    set out {}
    set bi 0
    foreach b $banks {
        set ones [lrepeat [llength $b] 0]
        set xo 0; set logic 0
        foreach c $cells x $xors {
            set par 0
            set j 0
            foreach i $b {
                set bit [expr {int([lindex $c $i])}]
                lset ones $j [expr {[lindex $ones $j] + $bit}]
                set par [expr {$par ^ $bit}]
                incr j
            }
            set xb [lindex $x $bi]
            incr xo $xb
            if {$xb != $par} { incr logic }
        }
        set p [lmap o $ones { expr {double($o) / $R} }]
        set prod 1.0
        foreach pi $p { set prod [expr {$prod * (1 - 2 * $pi)}] }
        set pred [expr {(1 - $prod) / 2}]
        set meas [expr {double($xo) / $R}]
        set vpred 0.0
        foreach pi $p {
            set rest [expr {$prod / (1 - 2 * $pi)}]
            set vpred [expr {$vpred + $rest * $rest * $pi * (1 - $pi) / $R}]
        }
        set se_meas [expr {sqrt(max($meas * (1 - $meas), 1.0 / $R) / $R)}]
        set se [expr {sqrt($se_meas ** 2 + $vpred)}]
        lappend out [dict create N [llength $b] cycles $R p $p meas $meas pred $pred \
            se_meas $se_meas se $se ok [expr {abs($meas - $pred) <= 3 * $se && $logic == 0}] logic_errors $logic \
            u [lmap i $b { lindex $u $i }]]
        incr bi
    }
    return $out
}

proc xorc::run {S cell cycles decks} {
    evaluate [simulate $S $cell $cycles $decks]
}

proc xorc::summary {b} {
    format "N=%d: cells P(Q=1) %s (targets Phi(u) %s); XOR P(1) measured %.3f (SE %.3f), piling-up %.3f, |diff| %.3f <= 3 SE %.3f: %s; tree != XOR of cells in %d of %d cycles" \
        [dict get $b N] [lmap p [dict get $b p] {format %.3f $p}] \
        [lmap x [dict get $b u] {format %.2f [ent::Phi $x]}] \
        [dict get $b meas] [dict get $b se_meas] [dict get $b pred] [expr {abs([dict get $b meas] - [dict get $b pred])}] \
        [expr {3 * [dict get $b se]}] [expr {[dict get $b ok] ? "agree" : "DISAGREE"}] [dict get $b logic_errors] [dict get $b cycles]
}

if {[info exists argv0] && [file tail $argv0] eq "xor_check.tcl"} {
    source [file join [file dirname [info script]] .. hand entropy.tcl]
    set S [spec::load]
    set o [ng::options [dict create cell [dict get $S bank topology] cycles 700 decks 4] $argv]
    set rs [xorc::run $S [dict get $o cell] [dict get $o cycles] [dict get $o decks]]
    set fh [open [file join [ng::build_dir results] xor_check_[dict get $o cell].tcl] w]; puts $fh $rs; close $fh
    foreach b $rs { puts "[dict get $o cell] [xorc::summary $b]" }
}
