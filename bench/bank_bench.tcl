# bench/bank_bench.tcl -- the bank of N cells at transistor level:
# supply current at the spec clock, leakage with enable low, first valid bit
# after enable, energy per output bit, worst resolution time against the budget.
#
#   tclsh bench/bank_bench.tcl -form ci      the bank topology at the CI corners,
#                                            the other topologies at tt/27 C
#   tclsh bench/bank_bench.tcl -form full    every topology at every corner
#   tclsh bench/bank_bench.tcl -one {top N corner temp} ?-xnet extracted.spice?
#                                            one run; with -xnet, on the extracted
#                                            bank (bank/bank_build.tcl), results in
#                                            build/results/bank_<form>_extracted
#
# Bench: ideal CLK (the spec frequency and edge) and EN sources and a 1.8 V
# supply; every device with local mismatch (the *_mm section, seed 1). EN is
# low for the first cycles (leakage, and the current with the clock running),
# then rises in a low phase of CLK; the bank runs `cycles` cycles, and the
# average supply current is taken over the cycles after the second. ngspice
# solves with KLU (the same figures as its default solver, a tenth faster on
# the bank).
#
# Definitions:
#   valid sample: at a sampling edge (sclk rising) every cell has resolved
#     (|Q - QN| > 0.8 VDD for all cells) from t_setup before the edge to t_hold
#     after it, and the tree output D does not cross VDD/2 in that window.
#     t_setup = 0.2 ns and t_hold = 0.1 ns: above sky130_fd_sc_hd__dfxtp_1's tt
#     figures, on the safe side.
#   first valid bit: the first valid sample after EN rises, counted in clock
#     cycles from EN (rounded up); VALID must not rise before it.
#   resolution time: from gclk rising (the release) until the last cell of the
#     bank has resolved; the budget is the time to the sampling edge less the
#     tree's settling and t_setup (the slack below).
#   leakage: supply current at the DC operating point with EN low and the clock
#     stopped low (the parked state); the current with EN low and the clock still
#     running is reported beside it.

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] .. bank bank.tcl]

namespace eval bankb {
    variable cycles 5
    variable en_cycle 1.3
    variable t_setup 0.2e-9
    variable t_hold 0.1e-9
    variable seed 1
    variable cout 5e-15
    # the second bank size the bank topology runs at, one clock group: with the
    # spec's N it gives the current's fixed part and its part per cell
    variable n_small 8
}

# The file stem of one run's results and log: <top>_<corner>_<temp> for the
# spec's N, with _n<N> after it for another N.
proc bankb::stem {S top n corner temp} {
    expr {$n == [spec::value $S bank N] ? "${top}_${corner}_$temp" : "${top}_${corner}_${temp}_n$n"}
}

# xnet: empty for the schematic bank, or the extracted bank's netlist file
# (bank/bank_build.tcl: R+C, flat), whose sub-circuit and pin order are read
# from its .subckt line and whose cell outputs QN are named c<i>.qn.
proc bankb::deck {S top n corner temp dir {xnet ""} {maxstep 20e-12}} {
    variable cycles; variable en_cycle; variable seed; variable cout
    set vdd [spec::value $S supply vdd]
    set T [expr {1.0 / [spec::value $S clock freq]}]
    set edge [spec::value $S clock edge]
    set ten [expr {$en_cycle * $T}]
    set tend [expr {$ten + ($cycles + 1) * $T}]
    set conn [dict create CLK clk EN en OUT out VALID valid VPWR vdd VGND 0 VPC vpc VPK vpk]
    if {$xnet eq ""} {
        set bn [bank::name $top $n]
        set body [list ".include [bank::hd_spice]" [bank::netlist $S $top $n 1]]
        set pins {CLK EN OUT VALID VPWR VGND VPC VPK}
        set qnfmt xb.qn%d
        # the supply of each block: the cells, the clock gate and tree, the
        # XOR tree and flops (bank::netlist split)
        set blocks {cells vpc clock vpk logic vdd}
    } else {
        set fh [open $xnet]; set t [read $fh]; close $fh
        if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t -> bn pins]} { ng::die "no .subckt line in $xnet" }
        set body [list ".include $xnet"]
        set qnfmt xb.c%d.qn
        set blocks {}
    }
    set supplies [list "VDD vdd 0 $vdd"]
    set itot {i(vdd)}
    foreach {b src} $blocks {
        if {$src eq "vdd"} continue
        lappend supplies "[string toupper $src] $src 0 $vdd"
        append itot " + i($src)"
    }
    set L [list [ng::header $S "rastab bank $top N=$n" $corner $temp 1 full] {*}$body \
        {*}$supplies \
        "VCLK clk 0 pulse(0 $vdd [expr {$T / 2}] $edge $edge [expr {$T / 2 - $edge}] $T)" \
        "VEN en 0 pwl(0 0 $ten 0 [expr {$ten + $edge}] $vdd)" \
        "XB [lmap p $pins { dict get $conn $p }] $bn" "COUT out 0 $cout" "CVAL valid 0 $cout"]
    # control: static leakage, then the transient
    set ctl [list ".control" "set num_threads=1" "setseed $seed" "mc_source" \
        "op" "let il = -($itot)" {echo "RESULT leak_static $&il"} \
        "option klu" "tran 5e-12 $tend 0 $maxstep" "let itot = $itot"]
    # the smallest |Q - QN| over the cells, as a waveform
    lappend ctl "let dmin = abs(v(xb.q0) - v([format $qnfmt 0]))"
    for {set i 1} {$i < $n} {incr i} {
        lappend ctl "let ad = abs(v(xb.q$i) - v([format $qnfmt $i]))" "let dmin = (dmin + ad - abs(dmin - ad)) / 2"
    }
    set wave [file join $dir [file rootname [file tail $dir]]_${top}_$n.txt]
    set d [lindex [bank::tree $n] 1]
    lappend ctl \
        "meas tran q_run integ itot from=[expr {0.5 * $T}] to=[expr {$ten - 0.2 * $T}]" \
        "let i_run = -q_run / [expr {$ten - 0.7 * $T}]" {echo "RESULT i_en_low_running $&i_run"} \
        "meas tran q_on integ itot from=[expr {$ten + 2 * $T}] to=[expr {$ten + ($cycles) * $T}]" \
        "let i_on = -q_on / [expr {($cycles - 2) * $T}]" {echo "RESULT i_avg $&i_on"}
    # each block's share over the same window
    foreach {b src} $blocks {
        lappend ctl "meas tran q_$b integ i($src) from=[expr {$ten + 2 * $T}] to=[expr {$ten + ($cycles) * $T}]" \
            "let i_$b = -q_$b / [expr {($cycles - 2) * $T}]" "echo \"RESULT i_$b \$&i_$b\""
    }
    lappend ctl \
        "wrdata $wave dmin v(xb.$d) v(xb.sclk) v(xb.gclk) v(out) v(valid)" \
        "echo \"RESULT t_en $ten\"" "echo \"RESULT period $T\"" ".endc"
    ng::write_deck $dir ${top}_$n [join [concat $L $ctl] \n]
}

# Read the waveform file: list of rows {t dmin d sclk gclk out valid}.
proc bankb::read_wave {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set rows {}
    foreach line [split $t \n] {
        if {[llength $line] < 12} continue
        lassign $line t dmin - d - sclk - gclk - out - valid
        lappend rows [list $t $dmin $d $sclk $gclk $out $valid]
    }
    if {[llength $rows] < 10} { ng::die "bank waveform $f is empty" }
    return $rows
}

# Rising crossings of column col through level v: list of times.
proc bankb::rises {rows col v} {
    set out {}
    set prev [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        set a [lindex $prev $col]; set b [lindex $r $col]
        if {$a < $v && $b >= $v} {
            set t0 [lindex $prev 0]; set t1 [lindex $r 0]
            lappend out [expr {$t0 + ($v - $a) / ($b - $a) * ($t1 - $t0)}]
        }
        set prev $r
    }
    return $out
}

proc bankb::analyse {S r wave} {
    variable t_setup; variable t_hold
    set vdd [spec::value $S supply vdd]
    set T [dict get $r period]
    set ten [dict get $r t_en]
    set rows [read_wave $wave]
    set half [expr {$vdd / 2}]
    set samples [rises $rows 3 $half]
    set releases [rises $rows 4 $half]
    set valid_rise [lindex [rises $rows 6 $half] 0]
    set first ""
    set worst_res 0.0
    set min_slack Inf
    set bits {}
    foreach ts $samples {
        # the release of this evaluation: the last gclk rise before the sample
        set tr ""
        foreach x $releases { if {$x < $ts} { set tr $x } }
        # cells: resolved from the last time min|Q - QN| was below 0.8 VDD up to
        # t_setup before the edge; D: its last crossing up to t_hold after the edge
        set ok 1
        set t_resolved $tr
        set t_dlast $tr
        set dprev ""
        foreach row $rows {
            lassign $row t dmin dv
            if {$t < $tr} continue
            if {$t > $ts + $t_hold} break
            if {$t <= $ts - $t_setup && $dmin <= 0.8 * $vdd} { set t_resolved $t }
            if {$dprev ne "" && (($dprev - $half) * ($dv - $half) < 0)} { set t_dlast $t }
            set dprev $dv
        }
        if {$t_resolved >= $ts - $t_setup - 1e-15} { set ok 0; set t_resolved "" }
        if {$t_dlast > $ts - $t_setup} { set ok 0 }
        if {$t_resolved ne ""} { set worst_res [expr {max($worst_res, $t_resolved - $tr)}] }
        set min_slack [expr {min($min_slack, $ts - $t_setup - $t_dlast)}]
        if {$ok && $first eq ""} { set first $ts }
        # the sampled bit: OUT a little after the edge
        foreach row $rows { if {[lindex $row 0] > $ts + 0.5e-9} { lappend bits [expr {[lindex $row 5] > $half}]; break } }
    }
    if {$first eq ""} { ng::die "no valid sample in $wave" }
    set startup [expr {int(ceil(($first - $ten) / $T - 1e-9))}]
    dict create samples [llength $samples] first_valid_t $first startup_cycles $startup \
        valid_rise [expr {$valid_rise eq "" ? -1 : $valid_rise}] \
        valid_early [expr {$valid_rise ne "" && $valid_rise < $first}] \
        worst_resolution $worst_res min_slack $min_slack bits $bits
}

# The name of a form's bank results (and logs): <form>, or <form>_extracted
# for the extracted bank.
proc bankb::tag {form xnet} { expr {$xnet eq "" ? $form : "${form}_extracted"} }

proc bankb::one {S top n corner temp form {xnet ""}} {
    set sub [tag $form $xnet]
    set dir [ng::build_dir bank $sub ${corner}_$temp]
    # ngspice can stall on a clock edge ("timestep too small", seen on the
    # 64-cell NOR bank at ss/125 C with a 20 ps largest step); the run is then
    # repeated with half the largest step, down to 5 ps, and says so
    set maxstep 20e-12
    while 1 {
        set deck [deck $S $top $n $corner $temp $dir $xnet $maxstep]
        set log [ng::log_of $deck]
        ng::check_tools
        set st [catch {exec sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]'" >$log 2>@1}]
        set fh [open $log]; set lt [read $fh]; close $fh
        if {![regexp {Timestep too small; time = (\S+)} $lt -> tstall] || $maxstep <= 5e-12} break
        set maxstep [expr {$maxstep / 2}]
        puts "bank bench $top N=$n $corner/$temp: time step too small at $tstall s; again with a largest step of [expr {$maxstep * 1e12}] ps"
    }
    set r [ng::check_run $deck [expr {$st ? 1 : 0}] {leak_static i_en_low_running i_avg t_en period}]
    dict set r maxstep $maxstep
    set a [analyse $S $r [file join $dir ${corner}_${temp}_${top}_$n.txt]]
    set vdd [spec::value $S supply vdd]
    set res [dict merge [dict create topology $top N $n corner $corner temp $temp] $r $a \
        [dict create energy_per_bit [expr {[dict get $r i_avg] * $vdd / [spec::value $S clock freq]}]]]
    set f [file join [ng::build_dir results bank_$sub] [stem $S $top $n $corner $temp].tcl]
    set fh [open $f.tmp w]; puts $fh $res; close $fh
    file rename -force $f.tmp $f
    return $res
}

proc bankb::summary {r} {
    string cat [format "%-5s N=%d %s/%-4s I_avg %6.1f uA  E/bit %6.2f pJ  leak %7.3f nA (clock running, EN low: %.2f uA)  first valid bit %d cycle(s)%s  worst resolution %.0f ps, slack %.2f ns" \
        [dict get $r topology] [dict get $r N] [dict get $r corner] [dict get $r temp] \
        [expr {[dict get $r i_avg]*1e6}] [expr {[dict get $r energy_per_bit]*1e12}] \
        [expr {[dict get $r leak_static]*1e9}] [expr {[dict get $r i_en_low_running]*1e6}] \
        [dict get $r startup_cycles] [expr {[dict get $r valid_early] ? " (VALID EARLY)" : ""}] \
        [expr {[dict get $r worst_resolution]*1e12}] [expr {[dict get $r min_slack]*1e9}]] \
        [expr {[dict exists $r i_cells] ? [format "  (cells %.1f, clock %.1f, XOR tree and flops %.1f uA)" \
            [expr {[dict get $r i_cells]*1e6}] [expr {[dict get $r i_clock]*1e6}] [expr {[dict get $r i_logic]*1e6}]] : ""}]
}

# The runs of a form: a list of {run command log}, run = {top N corner temp
# xnet}. xnet: the extracted bank's netlist (bank/bank_build.tcl), run for the
# bank topology at tt/27 C (ci) or every corner (full); "" leaves it out.
proc bankb::jobs {S form {xnet ""}} {
    set n [spec::value $S bank N]
    set top [dict get $S bank topology]
    set all [spec::corner_list $S all]
    set runs {}
    # the extracted bank first: the longest runs start first
    if {$xnet ne ""} {
        foreach ct [expr {$form eq "ci" ? {{tt 27}} : $all}] { lappend runs [list $top $n {*}$ct $xnet] }
    }
    # then the other topologies' banks (the StrongARM's runs longest), the
    # spec's bank at the form's corners, the small bank last
    foreach c [lsort -decreasing [dict keys [dict get $S cells]]] {
        if {$c eq $top} continue
        foreach ct [expr {$form eq "ci" ? {{tt 27}} : $all}] { lappend runs [list $c $n {*}$ct ""] }
    }
    variable n_small
    set sizes [expr {$n_small < $n ? [list $n $n_small] : $n}]
    set corners [spec::corner_list $S [expr {$form eq "ci" ? "ci" : "all"}]]
    foreach nb $sizes {
        foreach ct $corners { lappend runs [list $top $nb {*}$ct ""] }
    }
    set out {}
    set me [file join $spec::root bench bank_bench.tcl]
    foreach run $runs {
        lassign $run c n corner temp x
        set ldir [ng::build_dir bank logs_[tag $form $x]]
        lappend out [list $run \
            [format "exec %s %s -one '%s' -form %s%s" [info nameofexecutable] $me [list $c $n $corner $temp] $form \
                [expr {$x eq "" ? "" : " -xnet $x"}]] \
            [file join $ldir [stem $S $c $n $corner $temp].log]]
    }
    return $out
}

# Run the jobs in one pool, stop on a failure, print one summary line per run.
proc bankb::run_all {S form jobs} {
    set cmds [lmap j $jobs { lindex $j 1 }]
    set logs [lmap j $jobs { lindex $j 2 }]
    set what [lmap j $jobs { list bank bench [lindex $j 0] }]
    puts "bank benches ($form): [llength $cmds] runs"
    set fail 0
    foreach w $what st [ng::run_jobs $cmds $logs 0 "bank benches"] log $logs {
        if {$st} {
            set fh [open $log]; set t [string trim [read $fh]]; close $fh
            puts stderr "[join $w] failed: [lindex [split $t \n] end] (log $log)"
            incr fail
        }
    }
    if {$fail} { ng::die "$fail run(s) failed" }
    foreach j $jobs {
        lassign [lindex $j 0] c n corner temp x
        set sub bank_[tag $form $x]
        set fh [open [file join [ng::build_dir results $sub] [stem $S $c $n $corner $temp].tcl]]; set r [read $fh]; close $fh
        puts "[summary $r][expr {$x eq "" ? "" : "  (extracted)"}]"
    }
}

proc bankb::all {S form} { run_all $S $form [jobs $S $form] }

if {[info exists argv0] && [file tail $argv0] eq "bank_bench.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create form ci] $argv {one xnet}]
    if {[dict exists $o one]} {
        lassign [dict get $o one] top n corner temp
        if {![dict exists $S cells $top]} { ng::die "no cell '$top' in the spec" }
        set xnet [expr {[dict exists $o xnet] ? [dict get $o xnet] : ""}]
        if {$xnet ne "" && ![file readable $xnet]} { ng::die "no extracted bank netlist $xnet (run 'make bank')" }
        puts [bankb::summary [bankb::one $S $top $n $corner $temp [dict get $o form] $xnet]]
    } else {
        bankb::all $S [dict get $o form]
    }
}
