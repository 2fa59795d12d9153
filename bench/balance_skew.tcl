# bench/balance_skew.tcl -- the balance knob of a cell, applied or searched.
#
# Latches: the knob is dt = t_release(S) - t_release(R) in seconds.
# StrongARM: the knob is dv = v(INA) - v(INB) in volts around VPWR (the node the
# bank ties both inputs to). Its time equivalent is dv * t_edge / VDD: the skew
# by which the same voltage difference would separate two release edges of the
# bench's edge rate, which is how a latch sees its own S/R skew
# (docs/hand_analysis.md explains why the comparison is fair).
#
# One deck holds `count` copies of the cell, each with its own stimulus, so one
# ngspice run bisects all of them at once (with local mismatch on, each copy is
# one Monte Carlo sample). The search runs inside ngspice (no re-parse per step).
#
#   tclsh bench/balance_skew.tcl ?-cell nor? ?-corner tt? ?-temp 27? ?-count 1?
#                                ?-mismatch 0? ?-seed 1? ?-maxstep 1e-12?

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval bal {}

# Bench conditions that are not spec figures: the instant of release t0 (the
# operating point at t = 0 is the rest state); the judging instant t0 + tjudge
# (0.8 ns; the outcome is the sign of v(Q) - v(QN), which a bistable keeps
# from the moment it leaves its metastable point, so a copy still slowly
# resolving is judged right; one that has not left it at all, |v(Q) - v(QN)|
# under 1 uV after 0.8 ns, sits on its balance point to far better than the
# resolution, and the search stops there); the load on each output (the
# input pin capacitance of sky130_fd_sc_hd__xor2_1, what Q drives in the bank,
# and the same on QN so that both sides see one load); the transient's largest
# step (2 ps: halving it moves a balance point by no more than the 10 fs
# resolution, a test checks this); the search window (+-16 ps, over five Monte
# Carlo Sigma of every latch at every corner, and no more bisection steps than
# +-12 ps: a balance point outside it stops the run, it is never clipped).
proc bal::defaults {S cell} {
    set kind [dict get $S cells $cell kind]
    set d [dict create t0 0.1e-9 tjudge [spec::value $S cells $cell judge] cload [ng::hd_pin_cap xor2_1 A] loads {} maxstep 2e-12 \
               count 1 mismatch 0 seed 1 corner tt temp 27 res_t 10e-15 period 0 width 0]
    if {$kind eq "latch"} {
        dict set d bracket 16e-12
    } else {
        dict set d bracket 0.4
    }
    # Resolution of the search, in the knob's own unit (10 fs or its equivalent).
    dict set d res [bal::to_knob $S $cell [dict get $d res_t]]
    return $d
}

# Time equivalent of a knob value, and back.
proc bal::to_time {S cell k} {
    if {[dict get $S cells $cell kind] eq "latch"} { return $k }
    expr {$k * [spec::value $S clock edge] / [spec::value $S supply vdd]}
}
proc bal::to_knob {S cell t} {
    if {[dict get $S cells $cell kind] eq "latch"} { return $t }
    expr {$t * [spec::value $S supply vdd] / [spec::value $S clock edge]}
}

# The load capacitors of copy i on Q and QN: cload on both, unless the option
# loads gives a {cq cqn} pair per copy (a cell's loads in the laid-out bank).
proc bal::loads_of {o i} {
    if {[llength [dict get $o loads]]} { return [lindex [dict get $o loads] $i] }
    list [dict get $o cload] [dict get $o cload]
}

# The bench net of every pin of copy i of a cell (the order of the cell's pins).
proc bal::port_nets {S cell i} {
    if {[dict get $S cells $cell kind] eq "latch"} {
        return [list s$i r$i q$i qn$i vdd 0]
    }
    list clk a$i b$i q$i qn$i vdd 0
}

# Circuit part: count copies with their own stimulus sources.
proc bal::netlist {S cell o} {
    set c    [dict get $S cells $cell]
    set vdd  [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    set t0   [dict get $o t0]
    set sub  [dict get $c subckt]
    # one release (pulse width 1 s), or one every `period` for `width`
    set pw [expr {[dict get $o period] > 0 ? [dict get $o width] : 1}]
    set per [expr {[dict get $o period] > 0 ? [dict get $o period] : 2}]
    set L [list "VDD vdd 0 $vdd"]
    if {[dict get $c kind] eq "latch"} {
        set vr [expr {[dict get $c rest] ? $vdd : 0}]
        set ve [expr {$vdd - $vr}]
        for {set i 0} {$i < [dict get $o count]} {incr i} {
            lappend L "VS$i s$i 0 pulse($vr $ve $t0 $edge $edge $pw $per)" \
                      "VR$i r$i 0 pulse($vr $ve $t0 $edge $edge $pw $per)" \
                      "X$i [join [port_nets $S $cell $i]] $sub"
            lassign [loads_of $o $i] cq cqn
            lappend L "CQ$i q$i 0 $cq" "CQN$i qn$i 0 $cqn"
        }
    } else {
        lappend L "VCLK clk 0 pulse(0 $vdd $t0 $edge $edge $pw $per)"
        for {set i 0} {$i < [dict get $o count]} {incr i} {
            lappend L "VA$i a$i 0 dc $vdd" "VB$i b$i 0 dc $vdd" \
                      "X$i [join [port_nets $S $cell $i]] $sub"
            lassign [loads_of $o $i] cq cqn
            lappend L "CQ$i q$i 0 $cq" "CQN$i qn$i 0 $cqn"
        }
    }
    join $L \n
}

# Control lines that set every copy's knob from the vector const.kv.
proc bal::apply_lines {S cell o} {
    set c    [dict get $S cells $cell]
    set vdd  [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    set t0   [dict get $o t0]
    set pw [expr {[dict get $o period] > 0 ? [dict get $o width] : 1}]
    set per [expr {[dict get $o period] > 0 ? [dict get $o period] : 2}]
    set L {}
    for {set i 0} {$i < [dict get $o count]} {incr i} {
        if {[dict get $c kind] eq "latch"} {
            set vr [expr {[dict get $c rest] ? $vdd : 0}]
            set ve [expr {$vdd - $vr}]
            lappend L "let tds = $t0 + kv\[$i\]/2" "let tdr = $t0 - kv\[$i\]/2" \
                "alter @VS$i\[pulse\] = \[ $vr $ve \$&tds $edge $edge $pw $per \]" \
                "alter @VR$i\[pulse\] = \[ $vr $ve \$&tdr $edge $edge $pw $per \]"
        } else {
            lappend L "let va = $vdd + kv\[$i\]/2" "let vb = $vdd - kv\[$i\]/2" \
                "alter VA$i dc = \$&va" "alter VB$i dc = \$&vb"
        }
    }
    join $L \n
}

# Control lines: run the transient and set, per copy, const.out (Q above QN),
# const.ok (resolved to complementary rails), const.und (undecided:
# |v(Q) - v(QN)| under 1 uV) and the output levels const.vq, const.vqn.
proc bal::judge_lines {S o} {
    set vdd [spec::value $S supply vdd]
    set tj [expr {[dict get $o t0] + [dict get $o tjudge]}]
    set L [list "tran 1e-12 [expr {$tj + 20e-12}] 0 [dict get $o maxstep]"]
    for {set i 0} {$i < [dict get $o count]} {incr i} {
        lappend L "meas tran mq find v(q$i) at=$tj" "meas tran mqn find v(qn$i) at=$tj" \
            "let const.out\[$i\] = mq gt mqn" \
            "let const.ok\[$i\] = abs(mq - mqn) gt [expr {0.8 * $vdd}]" \
            "let const.und\[$i\] = abs(mq - mqn) lt 1e-6" \
            "let const.vq\[$i\] = mq" "let const.vqn\[$i\] = mqn"
    }
    join $L \n
}

# Control lines creating zero vectors of length n in the const plot (where the
# search keeps its state across transients; written back as const.<name>).
# Vectors get one spare element: ngspice treats a length-1 vector as a scalar
# that cannot be indexed.
proc bal::init_lines {n args} {
    incr n
    set L {}
    foreach v $args { lappend L "let $v = unitvec($n)*0" }
    join $L \n
}

proc bal::seed_lines {o} {
    if {![dict get $o mismatch]} { return "" }
    return "setseed [dict get $o seed]\nmc_source"
}

# A deck that applies a list of knob values (one per copy) and reports the
# outputs: RESULT q, qn (volts at the judging instant) and ok.
proc bal::apply_deck {S cell dir name knobs args} {
    set o [dict merge [defaults $S $cell] [dict create count [llength $knobs]] $args]
    set n [dict get $o count]
    set ctl [list ".control" "set num_threads=1" [seed_lines $o] \
        [init_lines $n out ok und vq vqn] \
        [init_lines $n kv]]
    set i 0
    foreach k $knobs { lappend ctl "let const.kv\[$i\] = $k"; incr i }
    lappend ctl [apply_lines $S $cell $o] [judge_lines $S $o] \
        {echo "RESULT q $&vq"} {echo "RESULT qn $&vqn"} {echo "RESULT ok $&ok"} \
        "echo \"RESULT count $n\"" \
        ".endc"
    set text [join [list [ng::header $S "rastab $cell knob apply" [dict get $o corner] [dict get $o temp] [dict get $o mismatch]] \
        [netlist $S $cell $o] [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# A deck that bisects every copy's balance point. Reports RESULT lo, hi (the
# final bracket in knob units), lo_out/hi_out (outcomes at the initial bracket
# ends: must be all 0 and all 1), unres (judgements not yet at the rails) and
# undec (undecided judgements, where the search stopped): information.
proc bal::search_deck {S cell dir name args} {
    set o [dict merge [defaults $S $cell] $args]
    set ctl [list ".control" "set num_threads=1" [seed_lines $o] [search_lines $S $cell $o] ".endc"]
    set text [join [list [ng::header $S "rastab $cell balance search" [dict get $o corner] [dict get $o temp] [dict get $o mismatch]] \
        [netlist $S $cell $o] [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# The control lines of the search (also used inside other benches' decks).
proc bal::search_lines {S cell o} {
    set n [dict get $o count]
    set b [dict get $o bracket]
    set iters [expr {int(ceil(log(2.0 * $b / [dict get $o res]) / log(2)))}]
    set apply [apply_lines $S $cell $o]
    set judge [judge_lines $S $o]
    join [list [init_lines $n out ok und vq vqn] \
        [init_lines $n unres undec kv lo_out hi_out] \
        "let lo = unitvec([expr {$n+1}])*(-$b)" "let hi = unitvec([expr {$n+1}])*($b)" \
        "let const.kv = lo" $apply $judge "let const.lo_out = out" "destroy all" \
        "let const.kv = hi" $apply $judge "let const.hi_out = out" "destroy all" \
        "repeat $iters" \
        "let const.kv = (lo + hi)/2" $apply $judge \
        "let const.hi = out*kv + (1-out)*hi" \
        "let const.lo = (1-out)*kv + out*lo" \
        "let const.hi = und*kv + (1-und)*hi" \
        "let const.lo = und*kv + (1-und)*lo" \
        "let const.unres = unres + (1-ok)" "let const.undec = undec + und" \
        "destroy all" "end" \
        {echo "RESULT lo $&lo"} {echo "RESULT hi $&hi"} \
        {echo "RESULT lo_out $&lo_out"} {echo "RESULT hi_out $&hi_out"} \
        {echo "RESULT unres $&unres"} {echo "RESULT undec $&undec"} "echo \"RESULT iters $iters\"" \
        "echo \"RESULT count $n\""] \n
}

# Drop the spare element of every vector result (see init_lines).
proc bal::trim {r} {
    set n [dict get $r count]
    dict for {k v} $r {
        if {[llength $v] == $n + 1} { dict set r $k [lrange $v 0 end-1] }
    }
    return $r
}

# From a search deck's results: a list of per-copy dicts
# {knob <balance in knob units> time <time equivalent> ok <0/1> why <text>}.
proc bal::balance_points {S cell r} {
    set out {}
    set r [trim $r]
    foreach lo [dict get $r lo] hi [dict get $r hi] l0 [dict get $r lo_out] h0 [dict get $r hi_out] \
            u [dict get $r unres] d [dict get $r undec] {
        set k [expr {($lo + $hi) / 2.0}]
        set ok 1; set why ""
        if {$l0 != 0 || $h0 != 1} { set ok 0; set why "balance outside the search window" }
        lappend out [dict create knob $k time [to_time $S $cell $k] ok $ok why $why unresolved $u]
    }
    return $out
}

# Command line: run one search and print the balance points.
if {[info exists argv0] && [file tail $argv0] eq "balance_skew.tcl"} {
    set S [spec::load]
    set opts [dict create cell nor]
    foreach {k v} $argv { dict set opts [string trimleft $k -] $v }
    set cell [dict get $opts cell]
    dict unset opts cell
    if {![dict exists $S cells $cell]} { ng::die "no cell '$cell' in the spec" }
    set dir [ng::build_dir bench balance $cell]
    set deck [bal::search_deck $S $cell $dir search {*}$opts]
    set r [ng::run $deck {lo hi lo_out hi_out unres undec}]
    foreach p [bal::balance_points $S $cell $r] {
        puts [format "%s balance %.4g (knob) = %.3f ps %s" $cell [dict get $p knob] \
            [expr {[dict get $p time] * 1e12}] [dict get $p why]]
    }
}
