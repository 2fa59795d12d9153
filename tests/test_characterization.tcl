# Characterization benches: the methods, and the CI short form's results
# (build/results/ci, made by `make characterize` before the tests run).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root bench characterize.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set dir [ng::build_dir tests char]

# --- balance search: seeds and time step ------------------------------------
# Three decks of 8 mismatched NOR copies (tt_mm at tt/27 C): seed 1, seed 2, seed 1 again; and
# seed 1 with the largest time step halved.
set decks [list \
    [bal::search_deck $S nor $dir seed1 count 8 mismatch 1 seed 1] \
    [bal::search_deck $S nor $dir seed2 count 8 mismatch 1 seed 2] \
    [bal::search_deck $S nor $dir seed1again count 8 mismatch 1 seed 1] \
    [bal::search_deck $S nor $dir seed1half count 8 mismatch 1 seed 1 maxstep 1e-12]]
set pts {}
foreach d $decks r [ng::run_many $decks {lo hi lo_out hi_out unres undec} 0 "seed decks"] {
    lappend pts [lmap p [bal::balance_points $S nor $r] { dict get $p time }]
}
lassign $pts p1 p2 p1b p1h
puts "  seed 1: [lmap x $p1 {format %.3f [expr {$x*1e12}]}] ps; seed 2: [lmap x $p2 {format %.3f [expr {$x*1e12}]}] ps"

test same_seed_same_balance {
    if {$p1 ne $p1b} { return "seed 1 twice gave $p1 and $p1b" }
}
test different_seeds_differ {
    foreach a $p1 b $p2 {
        if {abs($a - $b) <= 10e-15} { return "seeds 1 and 2 gave the same balance point [expr {$a*1e12}] ps" }
    }
    if {[llength [lsort -unique -real $p1]] != [llength $p1]} { return "copies of one seed share a balance point: $p1" }
}
test halving_time_step_moves_balance_within_resolution {
    foreach a $p1 b $p1h {
        if {abs($a - $b) > 10e-15 + 1e-18} {
            return [format "2 ps step: %.4f ps, 1 ps step: %.4f ps" [expr {$a*1e12}] [expr {$b*1e12}]]
        }
    }
}
test mismatch_check_catches_nominal_section {
    # planted fault: the same search without mismatch must be flagged
    set d [bal::search_deck $S nor $dir nomm count 4 mismatch 0 seed 1]
    set r [ng::run $d {lo hi lo_out hi_out unres undec}]
    set k [lmap p [bal::balance_points $S nor $r] { dict get $p knob }]
    set why [char::mc_ran [list $d] $k tt]
    puts "  without mismatch: $why"
    if {$why eq ""} { return "the Monte Carlo check accepted a deck without the _mm section" }
    # and it accepts a real one
    set why [char::mc_ran [lrange $decks 0 0] $p1 tt]
    if {$why ne ""} { return "the Monte Carlo check refused a real run: $why" }
}

# --- noise: transient sources against .noise --------------------------------
# The cell at rest: the per-device sources, sized from each device's density
# alone, against the whole cell's .noise, both through the same 3 GHz filter.
foreach c [dict keys [dict get $S cells]] {
    test static_noise_matches_dot_noise_$c {
        set ref [noise::static_reference $S $c tt 27 tests]
        set prof [noise::static_profile $S $c tt 27 100e-9 tests]
        set d [noise::static_tran_deck $S $c $dir ${c}_static tt 27 $prof 11]
        set r [ng::run $d rms]
        set ratio [expr {[dict get $r rms] / $ref}]
        puts [format "  %s at rest, through %.0f GHz: .noise %.4f mV rms, transient (%d device sources) %.4f mV rms, ratio %.3f" $c \
            [expr {$::noise::fcheck / 1e9}] [expr {$ref * 1e3}] [llength [dict get $prof devs]] [expr {[dict get $r rms] * 1e3}] $ratio]
        if {abs($ratio - 1) > 0.10} { return "transient/.noise = $ratio, not within 10 %" }
    }
}
test static_noise_check_catches_wrong_sizing {
    # planted fault (noise_half_ts.tcl): the sources sized with ts where 2 ts
    # belongs (sqrt 2 too large, as if every density were doubled), in a copy
    # of the source tree whose static benches run as above
    set root [faults::tree char_noise_half_ts]
    faults::apply $root [file join [faults::patch_dir] noise_half_ts.tcl] $S nor
    lassign [faults::measure $root static [join [list "source bench/noise.tcl" "set S \[spec::load\]" \
        "set ref \[noise::static_reference \$S nor tt 27 tests\]" \
        "set prof \[noise::static_profile \$S nor tt 27 100e-9 tests\]" \
        "set d \[noise::static_tran_deck \$S nor \[ng::build_dir tests char\] nor_static tt 27 \$prof 11\]" \
        "puts \"MEASURED \[list \[list \$ref \[dict get \[ng::run \$d rms\] rms\]\]\]\""] \n]] ref rms
    set ratio [expr {$rms / $ref}]
    puts [format "  nor at rest, sources sized with ts for 2 ts: .noise %.4f mV rms, transient %.4f mV rms, ratio %.3f" \
        [expr {$ref * 1e3}] [expr {$rms * 1e3}] $ratio]
    if {abs($ratio - 1) <= 0.10} { return "sources sqrt 2 too large passed (ratio $ratio)" }
}

# --- noisy runs: reproducible, uncorrelated cycles ----------------------------
# the StrongARM at its balance point (0: the mismatch-free cell is symmetric)
set profb [noise::profile $S sa tt 27 0 $nskew::lead [nskew::tjudge $S sa] tests]
set d1 [nskew::deck $S sa $dir lag_a [lrepeat 6 0] $profb 24 5 tt 27]
set d2 [nskew::deck $S sa $dir lag_b [lrepeat 6 0] $profb 24 5 tt 27]
lassign [ng::run_many [list $d1 $d2] {ones undec} 0 "noisy decks"] ra rb
test noisy_run_reproducible {
    if {[dict get $ra ones] ne [dict get $rb ones]} { return "same seed: [dict get $ra ones] vs [dict get $rb ones]" }
}
test successive_outcomes_uncorrelated {
    set l [nskew::lag1 $ra 24]
    puts [format "  sa at balance: P(Q=1) per copy %s of 24, lag-1 correlation %.3f" [lrange [dict get $ra ones] 0 5] $l]
    if {abs($l) > 0.25} { return "lag-1 correlation $l" }
    set tot [tcl::mathop::+ {*}[lrange [dict get $ra ones] 0 5]]
    if {$tot < 24 || $tot > 120} { return "at the balance point $tot of 144 outcomes were Q = 1" }
}
test correlation_check_catches_short_rest {
    # planted fault: a 1.6 GHz clock (0.26 ns of rest, judged 0.4 ns after release)
    # leaves the StrongARM partly precharged
    set F $S
    dict set F clock freq value 1.6e9
    dict set F cells sa judge value 0.4e-9
    set proff [noise::profile $F sa tt 27 0 $nskew::lead [nskew::tjudge $F sa] tests_fast]
    set d [nskew::deck $F sa $dir lag_fast [lrepeat 6 0] $proff 24 5 tt 27]
    set r [ng::run $d {ones undec}]
    set l [nskew::lag1 $r 24]
    puts [format "  sa at 1.6 GHz: lag-1 correlation %.3f" $l]
    if {abs($l) <= 0.25} { return "short rest not caught (lag-1 $l)" }
}

# --- the CI short form's results --------------------------------------------
set rdir [char::result_dir ci]
foreach c [dict keys [dict get $S cells]] {
    foreach ct [spec::cell_corners $S $c ci] {
        lassign $ct corner temp
        test results_${c}_${corner}_$temp {
            set f [file join $rdir ${c}_${corner}_$temp.tcl]
            if {![file readable $f]} { return "missing $f (make characterize)" }
            set fh [open $f]; set r [read $fh]; close $fh
            foreach k {Sigma sigma_n mnr mean shapiro_p} {
                if {![string is double -strict [dict get $r $k]]} { return "$k is not a number" }
            }
            if {[dict get $r samples] < 40} { return "only [dict get $r samples] samples" }
            if {[dict get $r Sigma] <= 0 || [dict get $r sigma_n] <= 0} { return "non-positive spread" }
            if {abs([dict get $r mnr] - [dict get $r Sigma] / [dict get $r sigma_n]) > 1e-9 * [dict get $r mnr]} {
                return "MNR is not Sigma / sigma_n"
            }
            if {!([dict get $r Sigma_lo] < [dict get $r Sigma] && [dict get $r Sigma] < [dict get $r Sigma_hi])} {
                return "Sigma outside its own interval"
            }
            # the samples file holds what the figures say
            set fh [open [dict get $r mc_file]]; set xs [split [string trim [read $fh]] \n]; close $fh
            set m [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            if {abs($m - [dict get $r mean]) > 1e-6 * [dict get $r Sigma]} { return "mean does not match the samples" }
        }
    }
}
# --- the measurements against the linear-response prediction ------------------
# (bench/sensitivity.tcl, run beside the bank topology's characterization at
# tt/27 C): the Monte Carlo spread and the probit noise skew each within their
# own 95 % interval, widened by 15 % for what a linear model leaves out.
set top [dict get $S bank topology]
set ftop [file join $rdir ${top}_tt_27.tcl]
proc within {x lo hi} { expr {$x >= $lo / 1.15 && $x <= $hi * 1.15} }
test measurements_match_linear_response {
    if {![file readable $ftop]} { return "missing $ftop (make characterize)" }
    set fh [open $ftop]; set r [read $fh]; close $fh
    if {![dict exists $r predicted]} { return "no linear-response prediction in $ftop" }
    set p [dict get $r predicted]
    puts [format "  %s tt/27: Sigma %.3f ps (%.3f..%.3f), predicted %.3f ps; sigma_n %.1f fs (%.1f..%.1f), predicted %.1f fs" $top \
        [expr {[dict get $r Sigma]*1e12}] [expr {[dict get $r Sigma_lo]*1e12}] [expr {[dict get $r Sigma_hi]*1e12}] [expr {[dict get $p Sigma]*1e12}] \
        [expr {[dict get $r sigma_n]*1e15}] [expr {[dict get $r sigma_n_lo]*1e15}] [expr {[dict get $r sigma_n_hi]*1e15}] [expr {[dict get $p sigma_n]*1e15}]]
    if {![within [dict get $p Sigma] [dict get $r Sigma_lo] [dict get $r Sigma_hi]]} { return "the Monte Carlo spread does not match the prediction" }
    if {![within [dict get $p sigma_n] [dict get $r sigma_n_lo] [dict get $r sigma_n_hi]]} { return "the noise skew does not match the prediction" }
}
test prediction_check_catches_doubled_noise {
    # planted fault: the transient sources twice too large (densities x4)
    if {![file readable $ftop]} { return "missing $ftop (make characterize)" }
    set fh [open $ftop]; set r [read $fh]; close $fh
    # the patch applied to a copy of the source tree, whose noise-skew bench
    # runs with the CI form's stages, as the characterization runs them
    set root [faults::tree noise_doubled]
    faults::apply $root [file join [faults::patch_dir] noise_doubled.tcl] $S $top
    set ns [faults::measure $root measure [join [list "source bench/characterize.tcl" "set S \[spec::load\]" \
        "set nskew::stages \[dict get \[char::form ci\] stages\]" "set nskew::points \[dict get \[char::form ci\] points\]" \
        "puts \"MEASURED \[list \[nskew::measure \$S $top tt 27 tests_fault\]\]\""] \n]]
    puts [format "  sources doubled: sigma_n %.1f fs (%.1f..%.1f), predicted %.1f fs" [expr {[dict get $ns sigma_t]*1e15}] \
        [expr {[dict get $ns sigma_lo_t]*1e15}] [expr {[dict get $ns sigma_hi_t]*1e15}] [expr {[dict get $r predicted sigma_n]*1e15}]]
    if {[within [dict get $r predicted sigma_n] [dict get $ns sigma_lo_t] [dict get $ns sigma_hi_t]]} {
        return "a noise skew from doubled sources passed against the prediction"
    }
}
# --- the probit fit predicts P(Q=1) at knob values it did not use ---------------
proc holdout_line {pts} {
    join [lmap p $pts { format "%+.2f sigma_n: %d of %d (%.3f), predicted %.3f +- %.3f%s" [dict get $p z] \
        [dict get $p ones] [dict get $p n] [dict get $p meas] [dict get $p pred] [expr {3 * [dict get $p se]}] \
        [expr {[dict get $p ok] ? "" : " MISS"}] }] {; }
}
if {[file readable $ftop]} {
    set rtop [slurp $ftop]
    set hrun [nskew::holdout_run $S $top tt 27 $rtop]
    lassign [nskew::holdout_judge $S $top $rtop $hrun] hok hpts
}
test noise_fit_predicts_held_out_points {
    if {![file readable $ftop]} { return "missing $ftop (make characterize)" }
    puts "  $top tt/27, held-out knob values: [holdout_line $hpts]"
    if {!$hok} { return "the probit fit missed a held-out point" }
}
test fault_held_out_check_catches_shifted_mu {
    # planted fault (fit_mu_shifted.tcl): the probit fit reports mu 1.5 sigma
    # high. In a copy of the source tree, the characterization's last stage
    # (its probit data) is fitted anew by the copy's fit, which gives the
    # result its mu and interval as the characterization does, and the copy's
    # held-out check judges it on the same evaluations as above.
    if {![file readable $ftop]} { return "missing $ftop (make characterize)" }
    # the clean fit of that stage gives the result's mu: the refit changes nothing but the patch
    set f0 [ng::fit probit [dict get $rtop probit_data]]
    if {abs([bal::to_time $S $top [dict get $f0 mu]] - [dict get $rtop noise_mu]) > 1e-6 * [dict get $rtop sigma_n]} {
        return "the refit of [dict get $rtop probit_data] does not give the result's mu: the fault test proves nothing"
    }
    set root [faults::tree char_fit_mu_shifted]
    faults::apply $root [file join [faults::patch_dir] fit_mu_shifted.tcl] $S $top
    lassign [faults::measure $root holdout [join [list "source bench/noise_skew.tcl" "set S \[spec::load\]" \
        [list set r $rtop] [list set run $hrun] \
        "set f \[ng::fit probit \[dict get \$r probit_data\]\]" \
        "foreach {k x} {noise_mu mu noise_mu_lo mu_lo noise_mu_hi mu_hi} { dict set r \$k \[bal::to_time \$S $top \[dict get \$f \$x\]\] }" \
        "puts \"MEASURED \[list \[list \[dict get \$r noise_mu\] \[nskew::holdout_judge \$S $top \$r \$run\]\]\]\""] \n]] fmu fj
    lassign $fj fok fpts
    puts [format "  fit's mu reported %+.2f sigma_n off: %s" [expr {($fmu - [dict get $rtop noise_mu]) / [dict get $rtop sigma_n]}] [holdout_line $fpts]]
    if {$fok} { return "a shifted fit passed the held-out check" }
}
# the model-library cross-check of the CI form: device-pair mismatch with
# libs.tech/combined and libs.tech/ngspice (make characterize); the cell's MNR
# with both libraries is the full form's (docs/characterization.md)
test library_cross_check_pairs {
    set f [file join [char::result_dir ci ngspice] pairs.tcl]
    set p [slurp $f]
    foreach k {combined ngspice combined_p ngspice_p} {
        if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]] || [dict get $p $k] <= 0} { return "no pair mismatch $k in $f" }
    }
    puts [format "  pairs: nfet 1/0.15 um combined %.1f / ngspice %.1f mV, pfet 1.3/0.15 um combined %.1f / ngspice %.1f mV" \
        [expr {[dict get $p combined]*1e3}] [expr {[dict get $p ngspice]*1e3}] [expr {[dict get $p combined_p]*1e3}] [expr {[dict get $p ngspice_p]*1e3}]]
    # the two libraries must differ (else the cross-check ran one library twice)
    if {[dict get $p combined] == [dict get $p ngspice] || [dict get $p combined_p] == [dict get $p ngspice_p]} {
        return "the two libraries gave the same pair mismatch"
    }
    # and each in its known sense for the nfet pair (libraries swapped: caught)
    if {[dict get $p combined] <= [dict get $p ngspice]} { return "expected the combined library to carry more nfet mismatch" }
}
done
