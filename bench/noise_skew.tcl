# bench/noise_skew.tcl -- the input-referred noise skew sigma_n of a cell.
#
# With the physical noise on (bench/noise.tcl: a source per device, sized from
# .noise along the release), the probability of Q = 1 against the balance
# knob traces a Gaussian CDF. Each stage evaluates a grid of knob values
# `reps` times: every evaluation is a copy of the mismatch-free cell released
# once from its rest state with a noise record of its own (seeded generator),
# `chunk` copies to a deck. A probit fit (model/fit.py) gives mu and sigma_n
# with 95 % intervals. Three stages: a +-1 ps grid around the noiseless balance
# point, then grids of +-4 and +-3 sigma around the fitted one.
#
# One release per copy is the same evaluation as one cycle of the bank only if
# each cycle starts from a fully reset cell: nskew::deck runs copies through
# many cycles at the spec clock, and a test holds the lag-1 correlation of
# successive outcomes there (and shows it catches a clock whose rest is short).
#
#   tclsh bench/noise_skew.tcl ?-cell nor? ?-corner tt? ?-temp 27?

source [file join [file dirname [info script]] noise.tcl]
source [file join [file dirname [info script]] .. hand entropy.tcl]

namespace eval nskew {
    variable points 21
    variable stages {{4 6.0} {8 4.0} {20 3.0}}
    # one evaluation cycle as in the bank: the spec's clock period, half of it
    # evaluating and half at rest (a shorter rest leaves the StrongARM's nodes
    # partly precharged and the next decision follows the last one). Each
    # release is judged the cell's judging instant later (the spec's
    # cells.<cell>.judge; every copy must have resolved: checked); the noise
    # runs from `lead` before release to the judging instant, and the time
    # steps are bounded by the noise samples inside that window only.
    variable lead 100e-12
    # copies per deck of a stage, and decks run at once
    variable chunk 60
    variable jobs 1
}

# Deck: one copy per entry of `knobs`, each released once at t0 from rest with
# its own noise record. RESULT out (Q above QN at the judging instant, per
# copy) and undec (|Q - QN| under 1 uV there).
# The judging instant after release of a cell's benches (spec cells.<cell>.judge).
proc nskew::tjudge {S cell} { spec::value $S cells $cell judge }

proc nskew::once_deck {S cell dir name knobs prof seed corner temp} {
    set tjudge [tjudge $S $cell]
    set n [llength $knobs]
    set o [dict merge [bal::defaults $S $cell] [dict create count $n corner $corner temp $temp tjudge $tjudge maxstep $::noise::ts]]
    set ctl [list ".control" "set num_threads=1" [bal::init_lines $n kv out ok und vq vqn]]
    set i 0
    foreach k $knobs { lappend ctl "let const.kv\[$i\] = $k"; incr i }
    lappend ctl [bal::apply_lines $S $cell $o] [bal::judge_lines $S $o] \
        {echo "RESULT out $&out"} {echo "RESULT undec $&und"} "echo \"RESULT count $n\"" ".endc"
    set text [join [list [ng::header $S "rastab $cell noise skew" $corner $temp 0] \
        [bal::netlist $S $cell $o] [noise::source_lines $S $cell $n $prof [list [dict get $o t0]] $seed] \
        [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# Evaluate each knob reps times (decks of `chunk` copies, run `jobs` at a
# time); returns the number of Q = 1 outcomes per knob.
proc nskew::evaluate {S cell dir name knobs reps prof seed corner temp} {
    variable chunk; variable jobs
    set all {}
    foreach k $knobs { for {set r 0} {$r < $reps} {incr r} { lappend all $k } }
    set decks {}
    for {set c 0} {$c * $chunk < [llength $all]} {incr c} {
        lappend decks [once_deck $S $cell $dir ${name}_$c [lrange $all [expr {$c * $chunk}] [expr {($c + 1) * $chunk - 1}]] \
            $prof [expr {$seed * 100 + $c}] $corner $temp]
    }
    set outs {}
    foreach d $decks r [ng::run_many $decks {out undec} $jobs "$cell $corner/$temp noisy evaluations"] {
        set r [bal::trim $r]
        foreach u [dict get $r undec] {
            if {$u > 0} { ng::die "undecided evaluations in $d; see [ng::log_of $d]" }
        }
        lappend outs {*}[dict get $r out]
    }
    set ones {}
    for {set i 0} {$i < [llength $knobs]} {incr i} {
        lappend ones [tcl::mathop::+ 0 {*}[lrange $outs [expr {$i * $reps}] [expr {($i + 1) * $reps - 1}]]]
    }
    return $ones
}

# Deck: copies at `knobs`, each with its own noise record (prof: the density
# profile, noise::profile); reps cycles.
proc nskew::deck {S cell dir name knobs prof reps seed corner temp} {
    variable lead
    set tjudge [tjudge $S $cell]
    set n [llength $knobs]
    set period [expr {1.0 / [spec::value $S clock freq]}]
    if {$period < $tjudge + $lead + 2 * $::noise::ts} {
        ng::die "noise skew: a clock period of $period s is shorter than one noise window ([expr {$tjudge + $lead}] s)"
    }
    set o [dict merge [bal::defaults $S $cell] [dict create count $n corner $corner temp $temp \
        period $period width [expr {$period / 2}]]]
    set vdd [spec::value $S supply vdd]
    set t0 [dict get $o t0]
    set releases {}
    for {set k 0} {$k < $reps} {incr k} { lappend releases [expr {$t0 + $k * $period}] }
    set tend [expr {$t0 + ($reps - 1) * $period + $tjudge + 20e-12}]
    set ctl [list ".control" "set num_threads=1" [bal::init_lines $n kv ones undec]]
    set i 0
    foreach k $knobs { lappend ctl "let const.kv\[$i\] = $k"; incr i }
    set cycs {}
    for {set k 0} {$k < $reps} {incr k} { lappend cycs cyc$k }
    lappend ctl [bal::init_lines $n {*}$cycs] [bal::apply_lines $S $cell $o] "tran $::noise::ts $tend 0 $::noise::ts"
    # outcome of every copy in every cycle: RESULT cyc<k>, summed into ones
    for {set k 0} {$k < $reps} {incr k} {
        set tj [expr {$t0 + $k * $period + $tjudge}]
        for {set i 0} {$i < $n} {incr i} {
            lappend ctl "meas tran mq find v(q$i) at=$tj" "meas tran mqn find v(qn$i) at=$tj" \
                "let const.cyc$k\[$i\] = mq gt mqn" \
                "let const.undec\[$i\] = undec\[$i\] + (abs(mq - mqn) lt 1e-6)"
        }
        lappend ctl "let const.ones = ones + cyc$k" "echo \"RESULT cyc$k \$&cyc$k\""
    }
    lappend ctl {echo "RESULT ones $&ones"} {echo "RESULT undec $&undec"} "echo \"RESULT count $n\"" ".endc"
    set text [join [list [ng::header $S "rastab $cell noise skew" $corner $temp 0] \
        [bal::netlist $S $cell $o] [noise::source_lines $S $cell $n $prof $releases $seed] [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# Measure sigma_n. Returns a dict: sigma_n, lo, hi (knob units), the same in
# time (sigma_n_t ...), mu, the noise source, and the data file of the last stage.
proc nskew::measure {S cell corner temp {tag ""} {seed 1}} {
    variable points; variable stages; variable lead
    set tjudge [tjudge $S $cell]
    set nz [noise::measure $S $cell balanced $corner $temp $tag]
    set dir [ng::build_dir noise_skew {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp]
    # centre the first grid on the noiseless balance point of the cell
    set d0 [bal::search_deck $S $cell $dir ${cell}_centre corner $corner temp $temp]
    set p0 [lindex [bal::balance_points $S $cell [ng::run $d0 {lo hi lo_out hi_out unres undec}]] 0]
    if {![dict get $p0 ok]} { ng::die "noise skew of $cell at $corner/$temp: no balance point ([dict get $p0 why]) in $d0" }
    set mu [dict get $p0 knob]
    # the devices' densities along the release at that balance point
    set prof [noise::profile $S $cell $corner $temp $mu $lead $tjudge $tag]
    set centre $mu
    set span [bal::to_knob $S $cell 1e-12]
    set st 0
    foreach stage $stages {
        lassign $stage reps width
        set knobs {}
        for {set i 0} {$i < $points} {incr i} {
            lappend knobs [expr {$mu + $span * (2.0 * $i / ($points - 1) - 1)}]
        }
        set ones [evaluate $S $cell $dir ${cell}_s$st $knobs $reps $prof [expr {$seed * 10 + $st}] $corner $temp]
        set data [file join $dir ${cell}_s$st.dat]
        set fh [open $data w]
        foreach k $knobs o $ones { puts $fh "$k $reps $o" }
        close $fh
        set f [ng::fit probit $data]
        set step [expr {2.0 * $span / ($points - 1)}]
        if {[dict get $f separated]} {
            set mu [dict get $f mu]
            set sn [expr {$step / 2}]
        } else {
            set mu [dict get $f mu]
            set sn [dict get $f sigma]
        }
        set span [expr {[lindex [lindex $stages [expr {min($st + 1, [llength $stages] - 1)}]] 1] * $sn}]
        incr st
    }
    if {[dict get $f separated]} {
        ng::die "noise skew of $cell at $corner/$temp: every evaluation deterministic, sigma_n below [dict get $f sigma_upper]; see $data"
    }
    set out [dict create]
    foreach k {mu mu_lo mu_hi sigma sigma_lo sigma_hi chi2 dof evaluations} {
        dict set out $k [dict get $f $k]
    }
    foreach k {mu sigma sigma_lo sigma_hi} {
        dict set out ${k}_t [bal::to_time $S $cell [dict get $f $k]]
    }
    dict set out profile $prof
    dict set out centre $centre
    dict set out profile_file [file join [ng::build_dir noise {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp] ${cell}_profile.tcl]
    dict set out white [dict get $nz white]
    dict set out onoise [dict get $nz onoise]
    dict set out data $data
    dict set out spectrum [dict get $nz spectrum]
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "noise_skew.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create cell nor corner tt temp 27] $argv]
    set r [nskew::measure $S [dict get $o cell] [dict get $o corner] [dict get $o temp]]
    puts [format "%s %s/%s: sigma_n %.1f fs (%.1f .. %.1f), balance %.2f fs, chi2 %.1f/%d" \
        [dict get $o cell] [dict get $o corner] [dict get $o temp] \
        [expr {[dict get $r sigma_t]*1e15}] [expr {[dict get $r sigma_lo_t]*1e15}] [expr {[dict get $r sigma_hi_t]*1e15}] \
        [expr {[dict get $r mu_t]*1e15}] [dict get $r chi2] [dict get $r dof]]
}

# The probit fit's independent check: P(Q=1) at knob values the fit did not
# use (mu +- 0.65 sigma_n, between its grid points), `reps` fresh evaluations
# each (their own noise seeds), against Phi((x - mu) / sigma_n) of the fit.
# r: a characterization result (bench/characterize.tcl). holdout_run evaluates;
# holdout_judge returns the verdict and one dict per point {z knob n ones meas
# pred se ok}: |meas - pred| within three standard errors (binomial, and the
# fit's own uncertainty in mu and sigma_n).
proc nskew::holdout_run {S cell corner temp r {reps 120} {tag holdout}} {
    set mu [bal::to_knob $S $cell [dict get $r noise_mu]]
    set sg [bal::to_knob $S $cell [dict get $r sigma_n]]
    set fh [open [dict get $r noise_profile]]; set prof [read $fh]; close $fh
    set zs {-0.65 0.65}
    set knobs [lmap z $zs { expr {$mu + $z * $sg} }]
    set dir [ng::build_dir noise_skew $tag ${corner}_$temp]
    set ones [evaluate $S $cell $dir ${cell}_holdout $knobs $reps $prof 7 $corner $temp]
    dict create knobs $knobs ones $ones reps $reps
}
proc nskew::holdout_judge {S cell r run} {
    set mu [bal::to_knob $S $cell [dict get $r noise_mu]]
    set sg [bal::to_knob $S $cell [dict get $r sigma_n]]
    set se_mu [expr {[bal::to_knob $S $cell [expr {[dict get $r noise_mu_hi] - [dict get $r noise_mu_lo]}]] / (2 * 1.96)}]
    set se_sg [expr {[bal::to_knob $S $cell [expr {[dict get $r sigma_n_hi] - [dict get $r sigma_n_lo]}]] / (2 * 1.96)}]
    set reps [dict get $run reps]
    set out {}
    set ok 1
    foreach k [dict get $run knobs] o [dict get $run ones] {
        set z [expr {($k - $mu) / $sg}]
        set pred [ent::Phi $z]
        set meas [expr {double($o) / $reps}]
        set dens [expr {exp(-$z * $z / 2) / sqrt(2 * acos(-1))}]
        set se_pred [expr {$dens * sqrt(($se_mu / $sg) ** 2 + ($z * $se_sg / $sg) ** 2)}]
        set se [expr {sqrt(max($pred * (1 - $pred), 1.0 / $reps) / $reps + $se_pred ** 2)}]
        set good [expr {abs($meas - $pred) <= 3 * $se}]
        if {!$good} { set ok 0 }
        lappend out [dict create z $z knob $k n $reps ones $o meas $meas pred $pred se $se ok $good]
    }
    list $ok $out
}

# Lag-1 correlation of successive outcomes of the same copy, pooled over the
# copies (0 when each cycle starts from a fully reset cell).
proc nskew::lag1 {r reps} {
    set r [bal::trim $r]
    set n [dict get $r count]
    set xs {}; set ys {}
    for {set k 1} {$k < $reps} {incr k} {
        foreach a [dict get $r cyc[expr {$k - 1}]] b [dict get $r cyc$k] { lappend xs $a; lappend ys $b }
    }
    set m [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($m)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($m)}]
    set sxy 0.0; set sxx 0.0; set syy 0.0
    foreach a $xs b $ys {
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
        set sxx [expr {$sxx + ($a - $mx) ** 2}]
        set syy [expr {$syy + ($b - $my) ** 2}]
    }
    if {$sxx == 0 || $syy == 0} { return 0.0 }
    expr {$sxy / sqrt($sxx * $syy)}
}
