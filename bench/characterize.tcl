# bench/characterize.tcl -- balance skew, its Monte Carlo spread, noise skew and
# MNR of the cells, per corner.
#
#   tclsh bench/characterize.tcl -form ci     CI short form: the spec's CI corners,
#                                             40 Monte Carlo samples per cell
#   tclsh bench/characterize.tcl -form full   all nine corners, 500 samples
#                                             (-resume 1: keep the cell-corners
#                                             already written)
#   tclsh bench/characterize.tcl -form ci -view extracted|both
#                                             the extracted cells (tt/27 C in the CI
#                                             form), or both views in one pool of runs
#   tclsh bench/characterize.tcl -one {cell corner temp} ?-form ci? ?-lib combined?
#                                             one cell at one corner (what the
#                                             two forms run, one process each)
#
# Results: build/results/<form>/<cell>_<corner>_<temp>.tcl (a Tcl dict), written
# whole at the end of a run (a failed run leaves nothing half-written), and the
# Monte Carlo samples beside it (.mc, one balance skew in seconds per line).
#
# Monte Carlo: local mismatch on (the *_mm model section), in fixed chunks of
# 10 copies per deck, chunk k seeded with `setseed k` then `mc_source`; the same
# seeds at every corner (the same dies, seen at each corner). No .option seed.

source [file join [file dirname [info script]] sensitivity.tcl]
source [file join [file dirname [info script]] .. hand devices.tcl]

namespace eval char {
    variable chunk 10
    variable forms {
        ci   {samples 40  stages {{2 6.0} {4 4.0} {8 3.0}} points 15}
        full {samples 500 stages {{4 6.0} {8 4.0} {40 3.0}} points 21}
    }
}

proc char::form {name} {
    variable forms
    if {![dict exists $forms $name]} { ng::die "unknown form '$name' (ci or full)" }
    dict get $forms $name
}

# Results of a form, library and view: build/results/<form>[_ngspice][_extracted].
proc char::tag {form {lib combined} {view schematic}} {
    set t $form
    if {$lib ne "combined"} { append t _$lib }
    if {$view ne "schematic"} { append t _$view }
    return $t
}
proc char::result_dir {form {lib combined} {view schematic}} {
    ng::build_dir results [tag $form $lib $view]
}

# Monte Carlo of the balance point: samples copies in chunks, in this process
# one deck after another (the parallelism is across cells and corners).
proc char::monte_carlo {S cell corner temp samples dir {jobs 1}} {
    variable chunk
    set decks {}
    for {set k 0} {$k * $chunk < $samples} {incr k} {
        set n [expr {min($chunk, $samples - $k * $chunk)}]
        lappend decks [bal::search_deck $S $cell $dir mc_[expr {$k + 1}] \
            count $n mismatch 1 seed [expr {$k + 1}] corner $corner temp $temp]
    }
    set pts {}
    foreach d $decks r [ng::run_many $decks {lo hi lo_out hi_out unres undec} $jobs "$cell $corner/$temp Monte Carlo, decks of $chunk samples"] {
        foreach p [bal::balance_points $S $cell $r] {
            if {![dict get $p ok]} { ng::die "$cell $corner/$temp: a Monte Carlo sample failed ([dict get $p why]) in $d; see [ng::log_of $d]" }
            lappend pts [dict get $p knob]
        }
    }
    return [list $pts $decks]
}

# Proof that mismatch ran: every deck loads the corner's mismatch section and
# the samples differ (at most a quarter of them may repeat a value). Returns
# "" or what is wrong.
proc char::mc_ran {decks knobs corner} {
    foreach d $decks {
        set fh [open $d]; set t [read $fh]; close $fh
        if {![regexp -line "^\\.lib .* ${corner}_mm\$" $t]} {
            return "Monte Carlo deck $d does not load the ${corner}_mm (local mismatch) section"
        }
    }
    set n [llength $knobs]
    if {[llength [lsort -unique -real $knobs]] < 0.75 * $n} {
        return "Monte Carlo samples repeat ([llength [lsort -unique -real $knobs]] distinct of $n): mismatch did not run"
    }
    return ""
}

# view: schematic, or extracted (the spec given is then layout/layout.tcl's
# spec_extracted.tcl, whose cells are the R+C extracted netlists).
# Where the linear-response analysis (bench/sensitivity.tcl) runs beside the
# measurement, as its cross-check: the bank topology at tt/27 C in the CI form;
# every cell at tt/27 C and the bank topology at every corner in the full form.
proc char::with_sensitivity {S cell corner temp form lib view} {
    if {$lib ne "combined" || $view ne "schematic"} { return 0 }
    set top [expr {$cell eq [dict get $S bank topology]}]
    set tt [expr {$corner eq "tt" && $temp == 27}]
    switch $form {
        ci   { expr {$top && $tt} }
        full { expr {$tt || $top} }
        default { return 0 }
    }
}

proc char::one {S cell corner temp form {lib combined} {view schematic}} {
    set f [form $form]
    set tag [tag $form $lib $view]
    if {$lib ne [dict get $S models lib]} { dict set S models lib $lib }
    set t0 [clock seconds]
    set wdir [ng::build_dir char $tag ${cell}_${corner}_$temp]
    # noise skew (the stages of this form)
    set nskew::stages [dict get $f stages]
    set nskew::points [dict get $f points]
    set ns [nskew::measure $S $cell $corner $temp $tag]
    # Monte Carlo
    lassign [monte_carlo $S $cell $corner $temp [dict get $f samples] $wdir] knobs decks
    set why [mc_ran $decks $knobs $corner]
    if {$why ne ""} { ng::die "$cell $corner/$temp: $why" }
    set times [lmap k $knobs { bal::to_time $S $cell $k }]
    set rdir [result_dir $form $lib $view]
    set base [file join $rdir ${cell}_${corner}_$temp]
    set fh [open $base.mc.tmp w]; puts $fh [join $times \n]; close $fh
    set st [ng::fit normal $base.mc.tmp]
    set Sigma [dict get $st sigma]
    set sn [dict get $ns sigma_t]
    set r [dict create cell $cell corner $corner temp $temp form $form lib $lib view $view \
        samples [llength $times] seeds [llength $decks] \
        mean [dict get $st mean] mean_lo [dict get $st mean_lo] mean_hi [dict get $st mean_hi] \
        Sigma $Sigma Sigma_lo [dict get $st sigma_lo] Sigma_hi [dict get $st sigma_hi] \
        shapiro_p [dict get $st shapiro_p] skew [dict get $st skew] kurtosis [dict get $st kurtosis] \
        sigma_n $sn sigma_n_lo [dict get $ns sigma_lo_t] sigma_n_hi [dict get $ns sigma_hi_t] \
        noise_mu [dict get $ns mu_t] noise_mu_lo [bal::to_time $S $cell [dict get $ns mu_lo]] noise_mu_hi [bal::to_time $S $cell [dict get $ns mu_hi]] probit_chi2 [dict get $ns chi2] probit_dof [dict get $ns dof] \
        evaluations [dict get $ns evaluations] \
        mnr [expr {$Sigma / $sn}] \
        mnr_lo [expr {[dict get $st sigma_lo] / [dict get $ns sigma_hi_t]}] \
        mnr_hi [expr {[dict get $st sigma_hi] / [dict get $ns sigma_lo_t]}] \
        noise_white [dict get $ns white] noise_onoise [dict get $ns onoise] noise_profile [dict get $ns profile_file] \
        balance_nominal [dict get $ns centre] \
        probit_data [dict get $ns data] spectrum [dict get $ns spectrum] \
        mean_over_Sigma [expr {[dict get $st mean] / $Sigma}] \
        seconds [expr {[clock seconds] - $t0}]]
    if {[with_sensitivity $S $cell $corner $temp $form $lib $view]} {
        set sr [sens::run $S $cell $corner $temp [dict get $ns profile] $tag 1]
        puts [sens::summary $S $sr]
        dict set r predicted [dict create Sigma [dict get $sr Sigma_t] sigma_n [dict get $sr sigma_n_t] \
            mnr [dict get $sr mnr] file [file join [ng::build_dir sensitivity $tag ${cell}_${corner}_$temp] result.tcl]]
        dict set r seconds [expr {[clock seconds] - $t0}]
    }
    if {[dict get $S cells $cell kind] ne "latch"} {
        # native StrongARM figures: input-referred offset and noise (V)
        dict set r native [dict create unit V \
            Sigma [bal::to_knob $S $cell $Sigma] sigma_n [dict get $ns sigma] mean [bal::to_knob $S $cell [dict get $st mean]]]
    }
    # written whole, then renamed: no half-written results
    file rename -force $base.mc.tmp $base.mc
    dict set r mc_file $base.mc
    set fh [open $base.tcl.tmp w]; puts $fh $r; close $fh
    file rename -force $base.tcl.tmp $base.tcl
    return $r
}

proc char::summary_line {r} {
    format "%-5s %s/%-4s Sigma %6.3f ps  mean %+7.3f ps  sigma_n %6.1f fs  MNR %5.1f (%.1f..%.1f)  shapiro p %.2f  (%d s)" \
        [dict get $r cell] [dict get $r corner] [dict get $r temp] \
        [expr {[dict get $r Sigma]*1e12}] [expr {[dict get $r mean]*1e12}] [expr {[dict get $r sigma_n]*1e15}] \
        [dict get $r mnr] [dict get $r mnr_lo] [dict get $r mnr_hi] [dict get $r shapiro_p] [dict get $r seconds]
}

# The two model libraries' local mismatch on device pairs (1/0.15 um nfet and
# 1.3/0.15 um pfet, 200 pairs each, seed 1): build/results/<form>_ngspice/pairs.tcl,
# keys <lib> (nfet) and <lib>_p (pfet).
proc char::pair_mismatch {S form} {
    set out [dict create]
    set decks {}
    foreach lib {combined ngspice} {
        set L $S
        dict set L models lib $lib
        lappend decks [hand::mm_deck $L {{n 1.0 0.15} {p 1.3 0.15}} [ng::build_dir char pairs_$lib]]
    }
    foreach lib {combined ngspice} d $decks r [ng::run_many $decks {sigpair_0 sigpair_1} 2 "pair mismatch"] {
        dict set out $lib [dict get $r sigpair_0]
        dict set out ${lib}_p [dict get $r sigpair_1]
    }
    set f [file join [result_dir $form ngspice] pairs.tcl]
    set fh [open $f w]; puts $fh $out; close $fh
    puts [format "pair mismatch: nfet 1/0.15 um combined %.1f mV, ngspice %.1f mV; pfet 1.3/0.15 um combined %.1f mV, ngspice %.1f mV" \
        [expr {[dict get $out combined]*1e3}] [expr {[dict get $out ngspice]*1e3}] \
        [expr {[dict get $out combined_p]*1e3}] [expr {[dict get $out ngspice_p]*1e3}]]
}

# Every cell at every corner of the form, one process each, nproc at a time,
# for each view asked (schematic, extracted, or both in one pool).
# view extracted: the extracted cells (layout/layout.tcl's spec_extracted.tcl):
# the bank's topology at tt/27 C in the CI form, every cell at every corner in
# the full form.
proc char::weight {S combo form} {
    lassign $combo c corner temp lib view
    set w 1.0
    if {$lib ne "combined"} { set w 3.0 }
    if {[with_sensitivity $S $c $corner $temp $form $lib $view]} { set w 2.5 }
    if {$view ne "schematic"} { set w 1.5 }
    if {[dict get $S cells $c kind] ne "latch"} { set w [expr {$w * 1.3}] }
    return $w
}

namespace eval char { variable resume 0 }
proc char::all {S form {views schematic}} {
    set cells [dict keys [dict get $S cells]]
    set combos {}
    foreach view $views {
        set corners [spec::corner_list $S [expr {$form eq "ci" ? "ci" : "all"}]]
        set env ""
        set vcells $cells
        if {$view eq "extracted"} {
            set xs [file join [ng::build_dir layout] spec_extracted.tcl]
            if {![file readable $xs]} { ng::die "no extracted cells ($xs): run 'make layout' first" }
            set env "RASTAB_SPEC='$xs' "
            # the CI form: the bank's topology at tt/27 C (every cell's extracted
            # balance skew and energy are measured by make layout and nominal)
            if {$form eq "ci"} { set corners {{tt 27}}; set vcells [list [dict get $S bank topology]] }
        }
        foreach c $vcells {
            set cc [expr {$view eq "extracted" && $form eq "ci" ? $corners : [spec::cell_corners $S $c $form]}]
            foreach ct $cc { lappend combos [list $c {*}$ct combined $view $env] }
        }
        # the model-library cross-check: the bank's topology at tt/27 C with
        # libs.tech/ngspice, in the full form (the CI form compares the two
        # libraries' device-pair mismatch, char::pair_mismatch)
        if {$view eq "schematic" && $form eq "full"} { lappend combos [list [dict get $S bank topology] tt 27 ngspice $view ""] }
    }
    # the longest runs first, so that the cores stay busy to the end: the other
    # model library (whole, its load is slow), the cell-corner with the linear
    # response beside it, the extracted cells, the StrongARM
    set combos [lsort -decreasing -real -index end [lmap c $combos { list {*}$c [weight $S $c $form] }]]
    set combos [lmap c $combos { lrange $c 0 end-1 }]
    set cmds {}; set logs {}
    set todo {}
    variable resume
    foreach combo $combos {
        lassign $combo c corner temp lib view env
        # -resume 1: a cell-corner whose result is written (whole, at its end)
        # is not run again (a long full run taken up where it stopped)
        if {$resume && [file exists [file join [result_dir $form $lib $view] ${c}_${corner}_$temp.tcl]]} continue
        lappend todo $combo
        lappend cmds [format "%sexec %s %s -one '%s %s %s' -form %s -lib %s -view %s" $env [info nameofexecutable] \
            [file normalize [info script]] $c $corner $temp $form $lib $view]
        lappend logs [file join [ng::build_dir char logs_[tag $form combined $view]] ${c}_${corner}_${temp}_$lib.log]
    }
    puts "characterization ($form, [join $views { and }]): [llength $cmds] cell-corners on [ng::ncpu] cores[expr {[llength $todo] < [llength $combos] ? ", [expr {[llength $combos] - [llength $todo]}] done before" : ""}]"
    set fail 0
    foreach combo $todo st [ng::run_jobs $cmds $logs 0 "characterization"] log $logs {
        if {$st != 0} {
            set fh [open $log]; set t [string trim [read $fh]]; close $fh
            puts stderr "characterization of [lrange $combo 0 4] failed: [lindex [split $t \n] end] (log $log)"
            incr fail
        }
    }
    if {$fail} { ng::die "$fail characterization run(s) failed" }
    if {"schematic" in $views} { pair_mismatch $S $form }
    set rs {}
    foreach combo $combos {
        lassign $combo c corner temp lib view
        set fh [open [file join [result_dir $form $lib $view] ${c}_${corner}_$temp.tcl]]; set r [read $fh]; close $fh
        puts "[summary_line $r] [expr {$lib eq "combined" ? "" : "(libs.tech/$lib)"}][expr {$view eq "schematic" ? "" : "($view)"}]"
        lappend rs $r
    }
    return $rs
}

if {[info exists argv0] && [file tail $argv0] eq "characterize.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create form ci lib combined view schematic resume 0] $argv one]
    set char::resume [dict get $o resume]
    if {[dict exists $o one]} {
        lassign [dict get $o one] c corner temp
        if {![dict exists $S cells $c]} { ng::die "no cell '$c' in the spec" }
        set r [char::one $S $c $corner $temp [dict get $o form] [dict get $o lib] [dict get $o view]]
        puts [char::summary_line $r]
    } else {
        char::all $S [dict get $o form] [expr {[dict get $o view] eq "both" ? {schematic extracted} : [dict get $o view]}]
    }
}
