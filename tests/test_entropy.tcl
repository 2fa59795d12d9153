# The entropy model: model/entropy.py against independent cases,
# its bad-input handling, the CI form's figures, and the transistor-level XOR
# cross-check of the piling-up lemma.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root bench entropy.tcl]
source [file join $tl_root bench noise.tcl]
source [file join $tl_root hand entropy.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set py [file join [ng::build_dir] venv bin python]
set model [file join $tl_root model entropy.py]
set dir [ng::build_dir tests entropy]

# A synthetic results file: n Gaussian samples (mean mu, sigma Sig) and sigma_n,
# written by the test itself (Tcl's seeded generator).
proc synth {name mu Sig sn n {seed 7}} {
    global dir
    set d [file join $dir $name]
    file delete -force $d
    file mkdir $d
    expr {srand($seed)}
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$mu + $Sig * [noise::gauss]}] }
    set fh [open [file join $d cell_tt_27.mc] w]; puts $fh [join $xs \n]; close $fh
    set mnr [expr {$Sig / $sn}]
    set r [dict create cell cell corner tt temp 27 mean $mu Sigma $Sig sigma_n $sn mnr $mnr \
        mnr_lo $mnr mnr_hi $mnr mc_file [file join $d cell_tt_27.mc]]
    set fh [open [file join $d cell_tt_27.tcl] w]; puts $fh $r; close $fh
    return $d
}

proc model_table {rdir args} {
    global py model
    set out $rdir/out
    lassign [run_cmd $py $model table $rdir $out --banks 20000 {*}$args] st txt
    if {$st != 0} { error "entropy.py failed: $txt" }
    entropy::read_table $out
}

proc curves {rdir} {
    set fh [open $rdir/out/curves.txt]; set t [read $fh]; close $fh
    set c [dict create]
    foreach line [split [string trim $t] \n] { dict set c [lindex $line 3] [lrange $line 4 end] }
    return $c
}

test mnr_zero_gives_one_bit {
    # no mismatch at all: every cell at balance, one bit for every N
    set rdir [synth zero 0 1e-18 1e-12 50]
    model_table $rdir --nmax 8
    set c [curves $rdir]
    foreach h [dict get $c closed] m [dict get $c mean] {
        if {abs($h - 1) > 1e-9 || abs($m - 1) > 1e-6} { return "closed $h, recomputed $m" }
    }
}
test single_cell_closed_form {
    # N = 1: H = h(1/2 + arctan(MNR)/pi), here MNR = 3
    set rdir [synth mnr3 0 3e-12 1e-12 500]
    model_table $rdir --nmax 4
    set c [curves $rdir]
    set want [ent::h [expr {0.5 + atan(3.0) / acos(-1)}]]
    set got [lindex [dict get $c closed] 0]
    if {abs($got - $want) > 1e-6} { return "H(N=1) = $got, want $want" }
}
test recompute_matches_lemma1 {
    # zero-mean Gaussian cells: the recomputed mean |eps| and mean bias of the XOR
    # (E|P0 - 1/2| = (2 arctan(MNR)/pi)^N / 2, exact for independent cells) agree
    # with the closed form within the Monte Carlo error of 20000 banks
    set rdir [synth mnr5 0 5e-12 1e-12 500]
    set t [model_table $rdir --nmax 8]
    set e [dict get $t {cell tt 27}]
    if {abs([dict get $e eps1_gauss] - [dict get $e eps1_closed]) > 0.003} {
        return "mean |eps| recomputed [dict get $e eps1_gauss], closed [dict get $e eps1_closed]"
    }
    set c [curves $rdir]
    foreach k {0 1 3 7} {
        set g [lindex [dict get $c dmean_gauss] $k]
        set w [lindex [dict get $c dmean_closed] $k]
        if {abs($g - $w) > 0.03 * $w + 1e-4} { return "N=[expr {$k+1}]: E|d| recomputed $g, closed $w" }
    }
}
test offset_raises_N {
    # a systematic skew of 1.5 Sigma must raise the N needed
    set a [dict get [model_table [synth off0 0 2e-12 0.2e-12 500]] {cell tt 27}]
    set b [dict get [model_table [synth off1 3e-12 2e-12 0.2e-12 500]] {cell tt 27}]
    if {[dict get $b N_gauss] <= [dict get $a N_gauss]} {
        return "N with offset [dict get $b N_gauss], without [dict get $a N_gauss]"
    }
}

# --- bad inputs --------------------------------------------------------------
foreach {name edit expect} {
    missing_sigma_n  {dict unset r sigma_n}            "no 'sigma_n'"
    sigma_n_zero     {dict set r sigma_n 0}            "must be positive"
    sigma_n_negative {dict set r sigma_n -1e-13}       "must be positive"
    sigma_nan        {dict set r Sigma NaN}            "not finite"
    mean_word        {dict set r mean high}            "is not a number"
    no_samples_file  {dict set r mc_file /nonexistent} "cannot read its samples"
} {
    test bad_input_$name {
        set rdir [synth bad_$name 0 1e-12 1e-13 50]
        set f [file join $rdir cell_tt_27.tcl]
        set fh [open $f]; set r [read $fh]; close $fh
        eval $edit
        set fh [open $f w]; puts $fh $r; close $fh
        lassign [run_cmd $py $model table $rdir $rdir/out] st txt
        if {$st == 0} { return "accepted: $txt" }
        if {![string match "*$expect*" $txt]} { return "message '$txt' lacks '$expect'" }
    }
}
test bad_input_empty_dir {
    file mkdir [file join $dir empty]
    lassign [run_cmd $py $model table [file join $dir empty] [file join $dir empty out]] st txt
    if {$st == 0 || ![string match "*no results files*" $txt]} { return "status $st: $txt" }
}
test bad_input_empty_samples {
    set rdir [synth emptys 0 1e-12 1e-13 50]
    close [open [file join $rdir cell_tt_27.mc] w]
    lassign [run_cmd $py $model table $rdir $rdir/out] st txt
    if {$st == 0 || ![string match "*at least 3*" $txt]} { return "status $st: $txt" }
}

# --- the CI form ---------------------------------------------------------------
# (into this test's own directory: the spec check reads build/entropy/ci)
set t [entropy::run $S ci [ng::build_dir tests entropy ci]]
foreach key [lsort [dict keys $t]] {
    lassign $key c corner temp
    test ci_figures_${c}_${corner}_$temp {
        set e [dict get $t $key]
        foreach k {N_closed N_mean N_yield99 N_yield99_gauss N_req fit_r det_frac} {
            if {![dict exists $e $k]} { return "no $k" }
        }
        # the closed form is an optimistic bound: never more cells than the recompute's mean
        # (N_gauss -1: the recompute needs more cells than it tried, so no bound is broken)
        if {[dict get $e N_gauss] > 0 && [dict get $e N_closed] > [dict get $e N_gauss] + 2} {
            return "closed form N [dict get $e N_closed] above the Gaussian recompute [dict get $e N_gauss]"
        }
    }
}

# --- transistor-level cross-check ------------------------------------------------
source [file join $tl_root bench xor_check.tcl]
set top [dict get $S bank topology]
# 480 evaluations in all, in 4 decks of 120
set raw [xorc::simulate $S $top 480 4]
foreach b [xorc::evaluate $raw] {
    test xor_bank_N[dict get $b N]_matches_piling_up {
        puts "  [xorc::summary $b]"
        if {[dict get $b se_meas] >= 0.02} { return "standard error [dict get $b se_meas] not under 0.02" }
        if {[dict get $b logic_errors] > 0} { return "the transistor XOR tree disagreed with the XOR of the cells" }
        if {![dict get $b ok]} { return "measured [dict get $b meas], predicted [dict get $b pred]" }
    }
}
# the larger step between noise windows changes no outcome: 16 evaluations in
# one deck with the step held at noise::ts everywhere, and with xorc::maxstep
test xor_quiet_step_keeps_every_outcome {
    set keep $xorc::maxstep
    set xorc::maxstep $::noise::ts
    set fine [xorc::simulate $S $top 16 1]
    set xorc::maxstep $keep
    set coarse [xorc::simulate $S $top 16 1]
    puts "  16 evaluations, largest step $::noise::ts s and $keep s: [expr {$fine eq $coarse ? "the same outcomes" : "DIFFERENT outcomes"}]"
    if {$fine ne $coarse} { return "the outcomes differ: $fine / $coarse" }
}
test xor_check_catches_inverted_tree {
    # planted fault (xnor_tree.tcl): the trees built of XNOR gates, in a copy
    # of the source tree whose XOR bench and check run 16 evaluations in one
    # deck (the copy reads this build's characterization of the cell, as
    # xorc::char_result finds it)
    set root [faults::tree entropy_xnor_tree]
    faults::apply $root [file join [faults::patch_dir] xnor_tree.tcl] $S $top
    foreach form {ci full} {
        set f [file join [char::result_dir $form] ${top}_tt_27.tcl]
        if {![file readable $f]} continue
        file mkdir [file join $root build results $form]
        file copy $f [file join $root build results $form]
        break
    }
    set bs [faults::measure $root xor [join [list "source bench/xor_check.tcl" "set S \[spec::load\]" \
        "puts \"MEASURED \[list \[xorc::evaluate \[xorc::simulate \$S $top 16 1\]\]\]\""] \n]]
    foreach b $bs {
        puts "  XNOR tree: [xorc::summary $b]"
        if {[dict get $b ok]} { return "an inverted tree passed for N=[dict get $b N]" }
    }
    if {[llength $bs] != [llength $xorc::banks]} { return "[llength $bs] banks judged, not [llength $xorc::banks]" }
}
done
