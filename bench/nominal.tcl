# bench/nominal.tcl -- nominal (mismatch-free) clocked simulation of each cell
# at tt/27 C (-corner c -temp t: at another corner, written to
# nominal_<c>_<t>.tcl): four evaluation cycles at the spec clock, the balance knob set to
# +10, -10, +10, -10 ps (the StrongARM's equivalent in volts), so both outcomes show
# Reports per cell: resolution time after release (to |Q - QN| > 0.8 VDD),
# supply energy per evaluation (energy_fJ, from VPWR), and the energy the
# drivers of its input pins draw per evaluation (pin_fJ: VDD times the charge
# each stimulus source delivers into its pin, what a CMOS driver takes from its
# own supply; the StrongARM's clock pin, the latches' S and R); writes the
# waveforms as text for the plot.
#
#   tclsh bench/nominal.tcl ?-corner tt -temp 27? ?-view extracted?
#                                -> build/results/nominal.tcl, build/nominal/<cell>.txt

source [file join [file dirname [info script]] balance_skew.tcl]

namespace eval nominal {
    variable cycles 4
    variable skew 10e-12
}

proc nominal::deck {S cell dir {corner tt} {temp 27}} {
    variable cycles; variable skew
    set c [dict get $S cells $cell]
    set vdd [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    set T [expr {1.0 / [spec::value $S clock freq]}]
    set cl [ng::hd_pin_cap xor2_1 A]
    set sub [dict get $c subckt]
    set t0 [expr {$T / 2}]
    # evaluation starts at t0 + k T; the knob alternates sign each cycle
    set L [list "VDD vdd 0 $vdd"]
    if {[dict get $c kind] eq "latch"} {
        set vr [expr {[dict get $c rest] ? $vdd : 0}]
        set ve [expr {$vdd - $vr}]
        foreach pin {s r} sgn {1 -1} {
            set pts "0 $vr"
            for {set k 0} {$k < $cycles} {incr k} {
                set dt [expr {($k % 2 ? -1 : 1) * $skew}]
                set tr [expr {$t0 + $k * $T + $sgn * $dt / 2}]
                set tb [expr {$t0 + $k * $T + $T / 2}]
                lappend pts $tr $vr [expr {$tr + $edge}] $ve $tb $ve [expr {$tb + $edge}] $vr
            }
            lappend L "V[string toupper $pin] $pin 0 pwl($pts)"
        }
        lappend L "X0 s r q qn vdd 0 $sub"
        set pins {vs vr}
    } else {
        set dv [bal::to_knob $S $cell $skew]
        set pa "0 $vdd"; set pb "0 $vdd"; set pc "0 0"
        for {set k 0} {$k < $cycles} {incr k} {
            set d [expr {($k % 2 ? -1 : 1) * $dv / 2}]
            set tc [expr {$t0 + $k * $T}]
            # inputs settle during precharge, half a period before evaluation
            set ts [expr {$tc - $T / 4}]
            lappend pa $ts [lindex $pa end] [expr {$ts + $edge}] [expr {$vdd + $d}]
            lappend pb $ts [lindex $pb end] [expr {$ts + $edge}] [expr {$vdd - $d}]
            lappend pc $tc 0 [expr {$tc + $edge}] $vdd [expr {$tc + $T / 2}] $vdd [expr {$tc + $T / 2 + $edge}] 0
        }
        lappend L "VA a 0 pwl($pa)" "VB b 0 pwl($pb)" "VCLK clk 0 pwl($pc)" "X0 clk a b q qn vdd 0 $sub"
        set pins {vclk va vb}
    }
    lappend L "CQ q 0 $cl" "CQN qn 0 $cl"
    set tstop [expr {$t0 + $cycles * $T}]
    set ctl [list ".control" "set num_threads=1" "tran 1e-12 $tstop 0 5e-12" \
        "let dq = v(q) - v(qn)" "let dqn = v(qn) - v(q)"]
    # the charge each source delivers into its pin (its positive part only)
    foreach p $pins { lappend ctl "let ip_$p = (abs(i($p)) - i($p)) / 2" }
    for {set k 0} {$k < $cycles} {incr k} {
        set ts [expr {$t0 + $k * $T}]
        # the knob is + on even cycles (Q wins), - on odd ones (QN wins)
        set w [expr {$k % 2 ? "dqn" : "dq"}]
        lappend ctl "meas tran tres$k when $w=[expr {0.8*$vdd}] cross=LAST from=$ts to=[expr {$ts+$T/2}]" \
                    "meas tran e$k integ i(vdd) from=$ts to=[expr {$ts + $T}]" \
                    "meas tran q$k find v(q) at=[expr {$ts + $T/2 - 0.1e-9}]" \
                    "let tr = tres$k - $ts" "let en = -e$k * $vdd" \
                    "echo \"RESULT tres$k \$&tr\"" "echo \"RESULT energy$k \$&en\"" "echo \"RESULT q$k \$&q$k\""
        set sum {}
        foreach p $pins {
            lappend ctl "meas tran c${p}_$k integ ip_$p from=$ts to=[expr {$ts + $T}]"
            lappend sum "c${p}_$k"
        }
        lappend ctl "let ep = ([join $sum +]) * $vdd" "echo \"RESULT pin$k \$&ep\""
    }
    set out [file join $dir $cell.txt]
    lappend ctl "wrdata $out v(s) v(r) v(q) v(qn)" .endc
    if {[dict get $c kind] ne "latch"} {
        set ctl [lreplace $ctl end-1 end-1 "wrdata $out v(clk) v(a) v(q) v(qn)"]
    }
    set text [join [list [ng::header $S "rastab $cell nominal clocked run" $corner $temp 0] [join $L \n] [join $ctl \n]] \n]
    ng::write_deck $dir $cell $text
}

if {[info exists argv0] && [file tail $argv0] eq "nominal.tcl"} {
    set S [spec::load]
    # -view extracted: run with RASTAB_SPEC=build/layout/spec_extracted.tcl
    set o [ng::options [dict create view schematic corner tt temp 27] $argv]
    set view [dict get $o view]
    set corner [dict get $o corner]; set temp [dict get $o temp]
    # tt/27 C in the folders and names of old; any other corner in its own
    set sub [expr {$corner eq "tt" && $temp == 27 ? {} : [list ${corner}_$temp]}]
    set ct [expr {[llength $sub] ? "_$sub" : ""}]
    set dir [ng::build_dir nominal {*}[expr {$view eq "schematic" ? {} : [list $view]}] {*}$sub]
    set cells [dict keys [dict get $S cells]]
    set need {}
    for {set k 0} {$k < $nominal::cycles} {incr k} { lappend need tres$k energy$k pin$k q$k }
    set decks [lmap c $cells { nominal::deck $S $c $dir $corner $temp }]
    set rs [ng::run_many $decks $need 0 "nominal runs"]
    set out [dict create]
    puts [format "%-5s %-28s %-28s %-28s %s" cell "resolution after release (ps)" "supply energy per cycle (fJ)" "input pins' energy (fJ)" "Q per cycle (knob +,-,+,-)"]
    foreach c $cells r $rs {
        set tr {}; set en {}; set pn {}; set q {}
        for {set k 0} {$k < $nominal::cycles} {incr k} {
            lappend tr [format %.0f [expr {[dict get $r tres$k] * 1e12}]]
            lappend en [format %.1f [expr {[dict get $r energy$k] * 1e15}]]
            lappend pn [format %.1f [expr {[dict get $r pin$k] * 1e15}]]
            lappend q [expr {[dict get $r q$k] > [spec::value $S supply vdd] / 2}]
        }
        puts [format "%-5s %-28s %-28s %-28s %s" $c $tr $en $pn $q]
        dict set out $c [dict create tres_ps $tr energy_fJ $en pin_fJ $pn q $q wave [file join $dir $c.txt]]
    }
    set rdir [ng::build_dir results]
    set f [file join $rdir [expr {$view eq "schematic" ? "nominal$ct.tcl" : "nominal_$view$ct.tcl"}]]
    set fh [open $f w]; puts $fh $out; close $fh
    puts "wrote $f"
}
