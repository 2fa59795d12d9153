# bench/sensitivity.tcl -- each device's share of a cell's balance-skew spread
# and of its noise skew, by linear response around the balanced release.
#
# Around the mismatch-free cell released at its balance point b0, small
# perturbations move the outcome linearly: the differential v(xa) - v(xb) at an
# instant t_obs while the cell is still near its metastable point (|dv| of some
# 20 mV) is a sum of their effects. One transient per device holds copies
#   0  the reference (knob b0)               1  knob b0 + dk
#   2  the device's threshold moved by dvg  (a source in series with its gate)
#   3… a charge dq injected from the device's drain to its source at tau_j
# Copy 1 scales the others into knob units:
#   s   = dknob/dVth               (copy 2)
#   h_j = dknob/dq at tau_j        (copies 3…; the impulse sensitivity function)
# and with the devices' threshold spreads sigma_Vth (from the kit's own local
# mismatch: a Monte Carlo of each device alone) and their noise densities
# S(tau) along the release (noise::profile, the same that sizes the transient
# sources)
#   Sigma^2   = sum over devices (s sigma_Vth)^2
#   sigma_n^2 = sum over devices  integral S(tau)/2 h(tau)^2 dtau
# their ratio the MNR. This predicts what the Monte Carlo and the probit
# measure, device by device: docs/sensitivity.md uses it to size the cells, and
# the tests hold the measurements to it.
#
#   tclsh bench/sensitivity.tcl -cell sa ?-corner tt? ?-temp 27?
#   (the judging instant after the release is the cell's, spec cells.<cell>.judge)

source [file join [file dirname [info script]] noise_skew.tcl]

namespace eval sens {
    # knob step (time equivalent), threshold step, injected charge, the level
    # of |v(xa) - v(xb)| difference between copies 1 and 0 that fixes t_obs,
    # and the impulse grid (a multiple of the density profile's step)
    variable dk_t 5e-15
    variable dvg 5e-6
    variable dq 2.5e-20
    variable vobs 0.02
    variable hstep 20e-12
    variable mc_count 500
}

# Each distinct device of the cell (model and parameters) alone, mc_count
# copies with local mismatch at VGS = VDS = VDD/2: the spread of the threshold
# voltage the model reports. Returns a dict name -> sigma_Vth (V) for every
# device of the cell that is not an always-off dummy. One deck per kind of
# device: ngspice holds a model copy per instance with mismatch, so that all
# kinds in one deck (2500 instances for the StrongARM) took near 3 GB, one kind
# at a time at most 1.4 GB.
proc sens::sigma_vth {S cell corner temp dir} {
    variable mc_count
    lassign [noise::devices $S $cell] pins devs
    set vdd [spec::value $S supply vdd]
    set kinds [dict create]
    foreach d $devs {
        if {[dict get $d g] eq [dict get $d s]} continue
        dict lappend kinds [list [dict get $d model] [dict get $d params]] [dict get $d name]
    }
    set out [dict create]
    set k 0
    dict for {kind names} $kinds {
        lassign $kind model params
        set p [string match *pfet* $model]
        set L [list "VH h 0 [expr {$vdd / 2}]" "VF f 0 $vdd"]
        set ctl [list ".control" "set num_threads=1" "setseed 1" "mc_source" "op"]
        for {set i 0} {$i < $mc_count} {incr i} {
            # nfet: d, g at VDD/2, s, b at 0; pfet: d, g at VDD/2, s, b at VDD
            lappend L "XK${k}_$i h h [expr {$p ? "f f" : "0 0"}] $model $params"
        }
        lappend ctl "let v = vector($mc_count)"
        for {set i 0} {$i < $mc_count} {incr i} {
            lappend ctl "let v\[$i\] = @m.xk${k}_$i.m$model\[vth\]"
        }
        lappend ctl "let m = mean(v)" "let s = sqrt(mean((v - m)^2))" "echo \"RESULT s \$&s\"" ".endc"
        set deck [ng::write_deck $dir ${cell}_sigma_vth_$k [join [list [ng::header $S "rastab $cell device mismatch, kind $k" $corner $temp 1] \
            [join $L \n] [join $ctl \n]] \n]]
        set r [ng::run $deck s]
        foreach n $names { dict set out $n [dict get $r s] }
        incr k
    }
    return $out
}

# The instant (s) at which copy 1 (knob b0 + dk) and copy 0 (b0) are vobs
# apart in v(xa) - v(xb).
proc sens::observe {S cell dir o b0 dk tend} {
    variable vobs
    set oi [dict merge $o [dict create count 2]]
    set ctl [list ".control" "set num_threads=1" [bal::init_lines 2 kv] "let const.kv\[0\] = $b0" \
        "let const.kv\[1\] = [expr {$b0 + $dk}]" [bal::apply_lines $S $cell $oi] "tran 0.1e-12 $tend 0 [dict get $o maxstep]" \
        "let a1 = abs(v(x1.xa) - v(x1.xb) - v(x0.xa) + v(x0.xb))" "meas tran tob when a1=$vobs cross=1" \
        {echo "RESULT tobs $&tob"} ".endc"]
    set deck [ng::write_deck $dir observe [join [list [ng::header $S "rastab $cell linear response: t_obs" \
        [dict get $o corner] [dict get $o temp] 0] [bal::netlist $S $cell $oi] [join $ctl \n]] \n]]
    dict get [ng::run $deck tobs] tobs
}

# The cell netlist with a source in series with one device's gate, as a
# sub-circuit of its own (<subckt>_g).
proc sens::gate_variant {S cell dev dvg} {
    set sub [dict get $S cells $cell subckt]
    set out {}
    foreach line [split [noise::cell_text $S $cell] \n] {
        if {[regexp -nocase {^\.(subckt|ends)} $line]} { set line [regsub "\\m$sub\\M" $line ${sub}_g] }
        if {[regexp "^$dev\\s" $line]} {
            set w [regexp -all -inline {\S+} $line]
            lappend out "VOFS gofs [lindex $w 2] dc $dvg"
            set line [join [lreplace $w 2 2 gofs] " "]
        }
        lappend out $line
    }
    join $out \n
}

# Run the analysis of one cell at one corner; prof: the density profile
# (noise::profile) of the same corner, its taus from -lead to tjudge. Returns a
# dict (see the end).
proc sens::run {S cell corner temp prof {tag ""} {jobs 0}} {
    variable dk_t; variable dvg; variable dq; variable vobs; variable hstep
    set dir [ng::build_dir sensitivity {*}[expr {$tag eq "" ? {} : [list $tag]}] ${cell}_${corner}_$temp]
    # the reference copy must stay near its metastable point until t_obs: the
    # balance point to 0.2 fs (the profile's, to 10 fs, is close enough for the
    # densities), judged where the profile ends (the noise window's judging
    # instant)
    set tj [lindex [dict get $prof taus] end]
    set d0 [bal::search_deck $S $cell $dir centre corner $corner temp $temp res [bal::to_knob $S $cell 0.2e-15] maxstep 1e-12 tjudge $tj]
    set p0 [lindex [bal::balance_points $S $cell [ng::run $d0 {lo hi lo_out hi_out unres undec}]] 0]
    if {![dict get $p0 ok]} { ng::die "sensitivity of $cell at $corner/$temp: no balance point ([dict get $p0 why]) in $d0" }
    set b0 [dict get $p0 knob]
    lassign [noise::devices $S $cell] pins devs
    set noisy [dict get $prof devs]
    set svth [sigma_vth $S $cell $corner $temp $dir]
    set dk [bal::to_knob $S $cell $dk_t]
    set o [dict merge [bal::defaults $S $cell] [dict create corner $corner temp $temp maxstep 1e-12]]
    set t0 [dict get $o t0]
    set taus [dict get $prof taus]
    # t_obs first (copies 0 and 1 alone): charges injected after it cannot
    # count, so the impulse grid stops there
    set tobs [expr {[observe $S $cell $dir $o $b0 $dk [expr {$t0 + [lindex $taus end] + 2e-9}]] - $t0}]
    set step [expr {[lindex $taus 1] - [lindex $taus 0]}]
    set every [expr {max(1, int(round($hstep / $step)))}]
    set hidx {}
    for {set j 0} {$j < [llength $taus] && [lindex $taus $j] < $tobs} {incr j $every} { lappend hidx $j }
    set htaus [lmap j $hidx { lindex $taus $j }]
    set tend [expr {$t0 + $tobs + 50e-12}]
    set sub [dict get $S cells $cell subckt]
    set decks {}; set which {}
    foreach d $devs {
        set name [dict get $d name]
        if {![dict exists $svth $name]} continue
        set isn [expr {$name in $noisy}]
        set n [expr {3 + ($isn ? [llength $htaus] : 0)}]
        set oi [dict merge $o [dict create count $n]]
        set net [regsub -line "^(X2\\s.*) $sub\$" [bal::netlist $S $cell $oi] "\\1 ${sub}_g"]
        set L [list [gate_variant $S $cell $name $dvg] $net]
        if {$isn} {
            set i 3
            foreach tau $htaus {
                set ts [expr {$t0 + $tau}]
                lappend L "IQ$i [noise::net $S $cell [dict get $d d] $i] [noise::net $S $cell [dict get $d s] $i] pulse(0 [expr {$dq / 2e-12}] $ts 0.1e-12 0.1e-12 1.9e-12 1)"
                incr i
            }
        }
        set ctl [list ".control" "set num_threads=1" [bal::init_lines $n kv]]
        for {set i 0} {$i < $n} {incr i} { lappend ctl "let const.kv\[$i\] = [expr {$i == 1 ? $b0 + $dk : $b0}]" }
        lappend ctl [bal::apply_lines $S $cell $oi] "tran 0.1e-12 $tend 0 [dict get $o maxstep]" \
            "let a1 = abs(v(x1.xa) - v(x1.xb) - v(x0.xa) + v(x0.xb))" "meas tran tob when a1=$vobs cross=1" \
            {echo "RESULT tobs $&tob"}
        for {set i 0} {$i < $n} {incr i} {
            lappend ctl "meas tran ma$i find v(x$i.xa) at=\$&tob" "meas tran mb$i find v(x$i.xb) at=\$&tob" \
                "let d$i = ma$i - mb$i" "echo \"RESULT d$i \$&d$i\""
        }
        lappend ctl ".endc"
        lappend decks [ng::write_deck $dir L_$name [join [list [ng::header $S "rastab $cell linear response $name" $corner $temp 0] \
            [join $L \n] [join $ctl \n]] \n]]
        lappend which [list $name $isn $n]
    }
    set rs [ng::run_many $decks {tobs d0 d1 d2} $jobs "$cell $corner/$temp linear response"]
    # combine
    set Smat [dict get $prof S]
    set per [dict create]
    set sig2 0.0; set n2 0.0
    set tobs_min Inf
    foreach w $which r $rs deck $decks {
        lassign $w name isn n
        set d0 [dict get $r d0]
        set a [expr {([dict get $r d1] - $d0) / $dk}]
        if {$a == 0} { ng::die "no response to the knob in $deck" }
        set s [expr {-([dict get $r d2] - $d0) / $a / $dvg}]
        set mm [expr {abs($s) * [dict get $svth $name]}]
        set nn 0.0
        set hs {}
        if {$isn} {
            set k [lsearch -exact $noisy $name]
            set i 3
            set prev ""
            foreach j $hidx tau $htaus {
                set h [expr {-([dict get $r d$i] - $d0) / $a / $dq}]
                lappend hs $h
                set f [expr {[lindex $Smat $j $k] / 2 * $h * $h}]
                if {$prev ne ""} { set nn [expr {$nn + ($f + [lindex $prev 1]) / 2 * ($tau - [lindex $prev 0])}] }
                set prev [list $tau $f]
                incr i
            }
        }
        set tobs [expr {[dict get $r tobs] - $t0}]
        set tobs_min [expr {min($tobs_min, $tobs)}]
        dict set per $name [dict create sigma_vth [dict get $svth $name] dknob_dvth $s mismatch $mm noise [expr {sqrt($nn)}] h $hs]
        set sig2 [expr {$sig2 + $mm * $mm}]
        set n2 [expr {$n2 + $nn}]
    }
    set Sig [expr {sqrt($sig2)}]; set sn [expr {sqrt($n2)}]
    set res [dict create cell $cell corner $corner temp $temp b0 $b0 \
        Sigma $Sig sigma_n $sn Sigma_t [bal::to_time $S $cell $Sig] sigma_n_t [bal::to_time $S $cell $sn] \
        mnr [expr {$Sig / $sn}] tobs $tobs_min htaus $htaus devices $per]
    set fh [open [file join $dir result.tcl] w]; puts $fh $res; close $fh
    return $res
}

proc sens::summary {S r} {
    set cell [dict get $r cell]
    set u [expr {[dict get $S cells $cell kind] eq "latch" ? "ps" : "mV"}]
    set f [expr {$u eq "ps" ? 1e12 : 1e3}]
    set L [list [format "%s %s/%s: Sigma %.3f ps, sigma_n %.1f fs, MNR %.2f (linear response; observed at %.0f ps)" $cell \
        [dict get $r corner] [dict get $r temp] [expr {[dict get $r Sigma_t]*1e12}] [expr {[dict get $r sigma_n_t]*1e15}] \
        [dict get $r mnr] [expr {[dict get $r tobs]*1e12}]]]
    dict for {n d} [dict get $r devices] {
        lappend L [format "  %-6s sigma_Vth %5.1f mV  mismatch %7.3f %s  noise %7.4f %s" $n [expr {[dict get $d sigma_vth]*1e3}] \
            [expr {[dict get $d mismatch]*$f}] $u [expr {[dict get $d noise]*$f}] $u]
    }
    join $L \n
}

if {[info exists argv0] && [file tail $argv0] eq "sensitivity.tcl"} {
    set S [spec::load]
    set o [ng::options [dict create cell nor corner tt temp 27] $argv]
    set cell [dict get $o cell]; set corner [dict get $o corner]; set temp [dict get $o temp]
    if {![dict exists $S cells $cell]} { ng::die "no cell '$cell' in the spec" }
    set dir [ng::build_dir sensitivity ${cell}_${corner}_$temp]
    set d0 [bal::search_deck $S $cell $dir centre corner $corner temp $temp]
    set b0 [dict get [lindex [bal::balance_points $S $cell [ng::run $d0 {lo hi lo_out hi_out unres undec}]] 0] knob]
    set prof [noise::profile $S $cell $corner $temp $b0 $nskew::lead [nskew::tjudge $S $cell] "" [ng::ncpu]]
    puts [sens::summary $S [sens::run $S $cell $corner $temp $prof]]
}
