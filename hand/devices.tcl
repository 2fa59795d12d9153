# hand/devices.tcl -- device parameters for the hand analysis, from small ngspice
# operating-point runs of single devices (tt, 27 C).
#
#   hand::device_table S  -> dict keyed by "n|p W L" with
#       gm gds id vth cgg cdj (drain junction capacitance) at |Vgs| = |Vds| = VDD/2,
#       ioff (|Vgs| = 0, |Vds| = VDD), and sig_pair: sigma of the Vgs difference of a device pair at equal
#       drain current (local mismatch, tt_mm, fixed seed, 200 pairs).
#   hand::bias_point S type W L vgs vds -> the same figures at another bias.
#
# Only the numbers come from ngspice; the arithmetic is in hand/analysis.tcl.

source [file join [file dirname [info script]] .. bench ngspice.tcl]

namespace eval hand {
    variable pairs 200
    variable model_n sky130_fd_pr__nfet_01v8
    variable model_p sky130_fd_pr__pfet_01v8
}

# Every distinct (type W L) the cells use, read from the netlists and the spec.
proc hand::device_sizes {S} {
    set out {}
    dict for {name c} [dict get $S cells] {
        set fh [open [file join $::spec::root [dict get $c file]]]
        set text [read $fh]; close $fh
        foreach {- model w l} [regexp -all -inline -line \
                {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np])fet_01v8\s+W=\{(\w+)\}\s+L=\{(\w+)\}} $text] {
            set key [list $model [spec::value $S cells $name sizes [string range $w [string length $name]+1 end]] \
                                 [spec::value $S cells $name sizes [string range $l [string length $name]+1 end]]]
            if {$key ni $out} { lappend out $key }
        }
    }
    return [lsort $out]
}

proc hand::dev_line {name type d g s b w l} {
    variable model_n; variable model_p
    set m [expr {$type eq "n" ? $model_n : $model_p}]
    set a [expr {$w * 0.29}]; set p [expr {2 * $w + 0.58}]
    return "$name $d $g $s $b $m W=$w L=$l ad=$a as=$a pd=$p ps=$p"
}

# Operating point of each size at |Vgs| = |Vds| = vgs/vds (default VDD/2).
proc hand::op_deck {S sizes dir name vgs vds} {
    set vdd [spec::value $S supply vdd]
    set L [list "* hand analysis: device operating points" \
        ".lib [ng::lib_file $S] tt" ".temp 27" "VDD vdd 0 $vdd"]
    set ctl {.control set\ num_threads=1 op}
    set i 0
    foreach sz $sizes {
        lassign $sz type w l
        if {$type eq "n"} {
            lappend L "VG$i g$i 0 $vgs" "VD$i d$i 0 $vds" [dev_line X$i n d$i g$i 0 0 $w $l]
            set dev m.x$i.msky130_fd_pr__nfet_01v8
        } else {
            lappend L "VG$i g$i 0 [expr {$vdd - $vgs}]" "VD$i d$i 0 [expr {$vdd - $vds}]" \
                [dev_line X$i p d$i g$i vdd vdd $w $l]
            set dev m.x$i.msky130_fd_pr__pfet_01v8
        }
        foreach q {gm gds id vth cgg capbd} {
            lappend ctl "let v = @$dev\[$q\]" "echo \"RESULT ${q}_$i \$&v\""
        }
        incr i
    }
    lappend ctl .endc
    ng::write_deck $dir $name [join [concat $L $ctl] \n]
}

# Mismatch: `pairs` diode-connected pairs per size at a drain current of
# 10 uA per um of width, local mismatch on, seed 1.
proc hand::mm_deck {S sizes dir} {
    variable pairs
    set vdd [spec::value $S supply vdd]
    set L [list "* hand analysis: pair mismatch" ".lib [ng::lib_file $S] tt_mm" ".temp 27" "VDD vdd 0 $vdd"]
    set ctl {.control set\ num_threads=1 setseed\ 1 mc_source op}
    set i 0
    foreach sz $sizes {
        lassign $sz type w l
        set cur [expr {10e-6 * $w}]
        set nodes {}
        for {set k 0} {$k < 2 * $pairs} {incr k} {
            if {$type eq "n"} {
                lappend L "I${i}_$k vdd g${i}_$k $cur" [dev_line X${i}_$k n g${i}_$k g${i}_$k 0 0 $w $l]
                lappend nodes "v(g${i}_$k)"
            } else {
                lappend L "I${i}_$k g${i}_$k 0 $cur" [dev_line X${i}_$k p g${i}_$k g${i}_$k vdd vdd $w $l]
                lappend nodes "(vdd-v(g${i}_$k))"
            }
        }
        # Pair differences, then their rms (mean removed).
        set diffs {}
        foreach {a b} $nodes { lappend diffs "($a-$b)" }
        lappend ctl "let dv = vector($pairs)"
        set k 0
        foreach d $diffs { lappend ctl "let dv\[$k\] = $d"; incr k }
        lappend ctl "let mu = mean(dv)" "let sg = sqrt(mean((dv-mu)*(dv-mu)))" \
            "echo \"RESULT sigpair_$i \$&sg\""
        incr i
    }
    lappend ctl .endc
    ng::write_deck $dir mismatch [join [concat $L $ctl] \n]
}

proc hand::device_table {S} {
    set sizes [device_sizes $S]
    set dir [ng::build_dir hand]
    set vdd [spec::value $S supply vdd]
    set half [expr {$vdd / 2.0}]
    set decks [list [op_deck $S $sizes $dir op $half $half] [mm_deck $S $sizes $dir] \
                   [op_deck $S $sizes $dir off 0 $vdd]]
    set need_op {}; set need_mm {}
    for {set i 0} {$i < [llength $sizes]} {incr i} {
        foreach q {gm gds id vth cgg capbd} { lappend need_op ${q}_$i }
        lappend need_mm sigpair_$i
    }
    lassign [ng::run_many $decks {} 3 "device runs"] rop rmm roff
    ng::require [lindex $decks 0] $rop $need_op
    ng::require [lindex $decks 1] $rmm $need_mm
    ng::require [lindex $decks 2] $roff $need_op
    set t [dict create]
    set i 0
    foreach sz $sizes {
        dict set t $sz [dict create \
            gm [dict get $rop gm_$i] gds [dict get $rop gds_$i] id [expr {abs([dict get $rop id_$i])}] \
            vth [expr {abs([dict get $rop vth_$i])}] cgg [dict get $rop cgg_$i] cdj [dict get $rop capbd_$i] \
            sig_pair [dict get $rmm sigpair_$i] ioff [expr {abs([dict get $roff id_$i])}]]
        incr i
    }
    return $t
}

# One device at another bias (for the StrongARM's input pair and tail).
proc hand::bias_point {S type w l vgs vds} {
    set dir [ng::build_dir hand]
    set name "op_${type}_${w}_${l}_${vgs}_${vds}"
    set deck [op_deck $S [list [list $type $w $l]] $dir $name $vgs $vds]
    set r [ng::run $deck {gm_0 gds_0 id_0 vth_0 cgg_0 capbd_0}]
    dict create gm [dict get $r gm_0] gds [dict get $r gds_0] id [expr {abs([dict get $r id_0])}] \
        vth [expr {abs([dict get $r vth_0])}] cgg [dict get $r cgg_0] cdj [dict get $r capbd_0]
}

# StrongARM at the start of evaluation: tail on (gate at VDD), both inputs at
# VDD (the tied inputs), input drains still precharged to VDD. Three devices;
# gives the tail node voltage, the tail current and the input device's gm.
proc hand::sa_bias {S} {
    set vdd [spec::value $S supply vdd]
    set wt [spec::value $S cells sa sizes wt]
    set win [spec::value $S cells sa sizes win]
    set lt [spec::value $S cells sa sizes lt]
    set lin [spec::value $S cells sa sizes lin]
    set dir [ng::build_dir hand]
    set L [list "* hand analysis: StrongARM bias at evaluation start" ".lib [ng::lib_file $S] tt" ".temp 27" \
        "VDD vdd 0 $vdd" [dev_line XT n tail vdd 0 0 $wt $lt] \
        [dev_line XIA n vdd vdd tail 0 $win $lin] [dev_line XIB n vdd vdd tail 0 $win $lin] \
        ".control" "set num_threads=1" "op" \
        {let v = v(tail)} {echo "RESULT vtail $&v"} \
        {let v = @m.xt.msky130_fd_pr__nfet_01v8[id]} {echo "RESULT itail $&v"} \
        {let v = @m.xia.msky130_fd_pr__nfet_01v8[gm]} {echo "RESULT gm_in $&v"} \
        {let v = @m.xia.msky130_fd_pr__nfet_01v8[vth]} {echo "RESULT vth_in $&v"} ".endc"]
    set deck [ng::write_deck $dir sa_bias [join $L \n]]
    ng::run $deck {vtail itail gm_in vth_in}
}

# The cell at its metastable operating point: the cell alone (its outputs
# loaded with an xor2_1 input each), its inputs at the level they are released
# to (latches: S = R at the opposite of the rest level; StrongARM: CLK high,
# INA = INB = VDD). The cell is symmetric, so the operating point is the one
# where both regenerating nodes sit at the same voltage. Returns a dict: node
# voltages (v_<node>) and, per device instance of the netlist (lower case, e.g.
# xna2), gm gds cgg capbd capbs cgdo id.
proc hand::meta_op {S cell} {
    set vdd [spec::value $S supply vdd]
    set c [dict get $S cells $cell]
    set fh [open [file join $::spec::root [dict get $c file]]]; set text [read $fh]; close $fh
    set devs {}
    foreach {- inst type} [regexp -all -inline -line {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np])fet_01v8} $text] {
        lappend devs [string tolower $inst] $type
    }
    set cload [ng::hd_pin_cap xor2_1 A]
    set L [list "* hand analysis: $cell at its metastable operating point" ".lib [ng::lib_file $S] tt" ".temp 27" \
        [spec::size_params $S] ".include [file join $::spec::root [dict get $c file]]" "VDD vdd 0 $vdd"]
    if {[dict get $c kind] eq "latch"} {
        set lvl [expr {[dict get $c rest] ? 0 : $vdd}]
        lappend L "VS s 0 $lvl" "VR r 0 $lvl" "X1 s r q qn vdd 0 [dict get $c subckt]"
        set nodes {xa xb}
        if {[dict get $c rest]} { lappend nodes pa } else { lappend nodes na }
    } else {
        lappend L "VCLK clk 0 $vdd" "X1 clk vdd vdd q qn vdd 0 [dict get $c subckt]"
        set nodes {xa xb pa tail}
    }
    lappend L "CQ q 0 $cload" "CQN qn 0 $cload"
    set ctl {.control set\ num_threads=1 op}
    foreach n $nodes { lappend ctl "let v = v(x1.$n)" "echo \"RESULT v_$n \$&v\"" }
    set need [lmap n $nodes { string cat v_ $n }]
    foreach {inst type} $devs {
        set m "m.x1.$inst.msky130_fd_pr__[expr {$type eq "n" ? "nfet" : "pfet"}]_01v8"
        foreach q {gm gds cgg capbd capbs cgdo id} {
            lappend ctl "let v = @$m\[$q\]" "echo \"RESULT ${inst}_$q \$&v\""
            lappend need ${inst}_$q
        }
    }
    lappend ctl .endc
    set deck [ng::write_deck [ng::build_dir hand] ${cell}_meta [join [concat $L $ctl] \n]]
    set r [ng::run $deck $need]
    set out [dict create]
    foreach n $nodes { dict set out v_$n [dict get $r v_$n] }
    foreach {inst type} $devs {
        foreach q {gm gds cgg capbd capbs cgdo id} { dict set out $inst $q [expr {abs([dict get $r ${inst}_$q])}] }
    }
    return $out
}
