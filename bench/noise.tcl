# bench/noise.tcl -- the physical noise of a cell, from .noise.
#
# Two uses of ngspice's .noise:
#
# 1. The cell at one operating point, with a test current source ITEST between
#    the two regenerating nodes (xb -> xa): inoise is then the equivalent
#    differential noise current there (A/rtHz), the sum of every device's
#    channel and flicker noise. Modes:
#      balanced: the cell released and at its metastable point (latches: S, R
#                at their evaluation level; StrongARM: CLK high, inputs tied at
#                VDD), found by .nodeset on the symmetric solution and checked
#      static:   the cell at rest (a stable, linear operating point)
#    This is the noise the datasheet reports at the balanced point, and the
#    reference the transient sources are checked against (static case).
#
# 2. Each device alone at the bias it has at one instant: its gate, source and
#    bulk held by ideal sources at the node voltages of that instant and its
#    drain held through a noiseless 1 ohm resistor, whose voltage is then the
#    device's drain noise current. Its white density (power mean over 1-10 GHz,
#    far above the flicker corner) is what that device injects between drain
#    and source at that instant.
#
# The transient noise (noise skew, XOR cross-check) is one piecewise-linear
# current source per device and copy, between the device's drain and source,
# through Gaussian samples every ts whose sigma follows the device's density
# along the release: sigma(tau) = sqrt(S(tau) / (2 ts)), S(tau) from (2) at the
# node voltages of the mismatch-free cell released at its balance point, tau
# from `lead` before the release to the judging instant (the density profile,
# noise::profile). A device's noise thus rises and falls with its bias as the
# cell passes through reset, release and regeneration (a quasi-static,
# cyclostationary model: what a simulator with transient device noise, as in
# that paper's Spectre runs, computes). A density held at the balanced point for
# the whole window (the earlier model) overstates the noise of the NOR latch at
# tt/27 C by a third: its decision is taken during the release, while its
# devices are still turning on (docs/sensitivity.md).
#
# Devices without noise sources: the dummies (gate on source: always off, no
# channel) and the output buffers (drain on Q or QN: their noise moves only the
# outputs, which are judged at the rails).
#
# The samples come from Tcl's generator seeded per deck, so a noisy run is
# reproducible and its noise does not depend on the simulator's time points.
# (ngspice 45's trrandom is reproducible under setseed, but draws a new value
# when a time point passes the end of the last hold, so its hold times follow
# the other sources' time points, and with a delay TD > 0 it stayed at its
# mean; trnoise cannot be seeded. docs/characterization.md shows both.)

source [file join [file dirname [info script]] balance_skew.tcl]

namespace eval noise {
    # sample step of the transient sources; also the largest time step of noisy
    # runs. The nodes' bandwidth is a few GHz, far below 1/(2 ts) = 100 GHz, so
    # the held samples act as white noise there (the static check proves it).
    variable ts 5e-12
    # band of the integrated .noise: 10 MHz (a 100 ns record) to 1/(2 ts)
    variable fmin 1e7
    variable white {1e9 1e10}
    # grid of the density profile along the release, and profile points per
    # .noise deck (each deck takes every device through `chunk` instants)
    variable step 10e-12
    variable chunk 40
}

proc noise::fmax {} { variable ts; expr {0.5 / $ts} }

# --- the cell's devices -------------------------------------------------------

proc noise::cell_text {S cell} {
    set f [dict get $S cells $cell file]
    if {[file pathtype $f] ne "absolute"} { set f [file join $spec::root $f] }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# The pins of the cell's sub-circuit and its devices: a list of dicts
# {name d g s b model params noisy}. noisy 0: an always-off dummy (gate on
# source) or an output buffer (drain on Q or QN).
# Parsed once per sub-circuit and netlist text (the deck writers ask for every
# copy's nets).
namespace eval noise { variable parsed [dict create] }
proc noise::devices {S cell} {
    variable parsed
    set sub [dict get $S cells $cell subckt]
    set text [cell_text $S $cell]
    set key [list $sub $text]
    if {[dict exists $parsed $key]} { return [dict get $parsed $key] }
    set pins ""; set devs {}; set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$sub\\s+(.*)\$" $line -> p]} { set pins $p; set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in} continue
        if {[regexp {^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$} $line -> name d g s b model params]} {
            set noisy [expr {$g ne $s && $d ni {Q QN}}]
            lappend devs [dict create name $name d $d g $g s $s b $b model $model params $params noisy $noisy]
        }
    }
    if {$pins eq ""} { ng::die "no .subckt $sub in [dict get $S cells $cell file]" }
    dict set parsed $key [list $pins $devs]
    list $pins $devs
}

proc noise::noisy_devices {S cell} {
    lassign [devices $S $cell] pins devs
    lmap d $devs { if {![dict get $d noisy]} continue; set d }
}

# The bench net of a node of the cell in copy i (bal::netlist's naming).
proc noise::net {S cell node i} {
    lassign [devices $S $cell] pins
    set k [lsearch -exact $pins $node]
    if {$k < 0} { return "x$i.$node" }
    lindex [bal::port_nets $S $cell $i] $k
}

# --- (1) the cell at one operating point -------------------------------------

# Operating-point netlist of one copy: mode balanced or static.
proc noise::cell_lines {S cell mode} {
    set c [dict get $S cells $cell]
    set vdd [spec::value $S supply vdd]
    set cl [ng::hd_pin_cap xor2_1 A]
    set sub [dict get $c subckt]
    # the pins are named as copy 0 of the balance bench (bal::port_nets)
    set L [list "VDD vdd 0 $vdd"]
    if {[dict get $c kind] eq "latch"} {
        set vr [expr {[dict get $c rest] ? $vdd : 0}]
        set v [expr {$mode eq "static" ? $vr : $vdd - $vr}]
        lappend L "VS s0 0 $v" "VR r0 0 $v"
        set ns ".nodeset v(x0.xa)=[expr {$vdd/2}] v(x0.xb)=[expr {$vdd/2}]"
    } else {
        set v [expr {$mode eq "static" ? 0 : $vdd}]
        lappend L "VCLK clk 0 $v" "VA a0 0 $vdd" "VB b0 0 $vdd"
        set ns ".nodeset v(x0.xa)=[expr {$vdd/2}] v(x0.xb)=[expr {$vdd/2}] v(x0.pa)=[expr {$vdd/4}] v(x0.pb)=[expr {$vdd/4}]"
    }
    lappend L "X0 [join [bal::port_nets $S $cell 0]] $sub" "CQ q0 0 $cl" "CQN qn0 0 $cl"
    if {$mode eq "balanced"} { lappend L $ns }
    join $L \n
}

# .noise deck. RESULT: vxa vxb (operating point), onoise (V rms over
# fmin..fmax); the spectra go to <name>.txt.
proc noise::noise_deck {S cell dir name mode corner temp} {
    variable fmin
    set spec_file [file join $dir $name.txt]
    set ctl [list ".control" "set num_threads=1" "op" \
        {let vxa = v(x0.xa)} {let vxb = v(x0.xb)} \
        {echo "RESULT vxa $&vxa"} {echo "RESULT vxb $&vxb"} \
        "noise v(x0.xa,x0.xb) ITEST dec 20 $fmin [fmax] 1" \
        {let on = onoise_total} {echo "RESULT onoise $&on"} \
        "setplot noise1" \
        "wrdata $spec_file inoise_spectrum onoise_spectrum" \
        ".endc"]
    set text [join [list [ng::header $S "rastab $cell .noise ($mode)" $corner $temp 0] \
        [cell_lines $S $cell $mode] "ITEST x0.xb x0.xa dc 0 ac 1" [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}

# Read the spectrum file: list of {f inoise onoise}.
proc noise::read_spectrum {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set out {}
    foreach line [split $t \n] {
        if {[llength $line] >= 4} {
            lassign $line f in - on
            lappend out [list $f $in $on]
        }
    }
    if {![llength $out]} { ng::die "empty noise spectrum $file" }
    return $out
}

# White density: median of inoise over the white band.
proc noise::white_density {spec} {
    variable white
    lassign $white w0 w1
    set v {}
    foreach p $spec { lassign $p f in; if {$f >= $w0 && $f <= $w1} { lappend v $in } }
    if {![llength $v]} { ng::die "no spectrum points between $w0 and $w1 Hz" }
    set v [lsort -real $v]
    lindex $v [expr {[llength $v] / 2}]
}

# Run the .noise deck of one cell and mode; returns a dict with white
# (A/rtHz, the equivalent differential current), onoise (V rms), vxa, vxb.
proc noise::measure {S cell mode corner temp {tag ""}} {
    set dir [ng::build_dir noise {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp]
    set deck [noise_deck $S $cell $dir ${cell}_$mode $mode $corner $temp]
    set r [ng::run $deck {vxa vxb onoise}]
    set vxa [dict get $r vxa]; set vxb [dict get $r vxb]
    if {$mode eq "balanced" && abs($vxa - $vxb) > 1e-3} {
        ng::die "$cell did not settle at its balanced point (xa $vxa V, xb $vxb V) in $deck; see [ng::log_of $deck]"
    }
    set spec [read_spectrum [file rootname $deck].txt]
    dict create white [white_density $spec] onoise [dict get $r onoise] vxa $vxa vxb $vxb \
        spectrum [file rootname $deck].txt deck $deck
}

# --- (2) each device alone at given node voltages ----------------------------

# Decks for the devices' densities at a list of operating points (each a dict
# node -> volts, VGND at 0); `chunk` points per deck. A deck holds each device
# once (a copy of its line in the cell netlist) with its own terminal sources,
# which the control script sets to every point's voltages in turn.
proc noise::density_decks {S cell corner temp dir name points} {
    variable chunk; variable white
    lassign $white w0 w1
    set devs [noisy_devices $S $cell]
    set L {}
    set k 0
    foreach d $devs {
        foreach role {d g s b} { lappend L "V$role$k $role$k 0 dc 0" }
        # the drain through a noiseless 1 ohm into its source: the drain noise
        # current flows through it (the device's own output impedance is some
        # kilohms, far above 1 ohm)
        lappend L "RD$k d$k dd$k 1 noisy=0" "XD$k dd$k g$k s$k b$k [dict get $d model] [dict get $d params]"
        incr k
    }
    set decks {}
    for {set p0 0} {$p0 < [llength $points]} {incr p0 $chunk} {
        set ctl [list ".control" "set num_threads=1"]
        set j 0
        foreach pt [lrange $points $p0 [expr {$p0 + $chunk - 1}]] {
            set k 0
            foreach d $devs {
                foreach role {d g s b} {
                    set node [dict get $d $role]
                    lappend ctl "alter V$role$k dc = [expr {$node eq "VGND" ? 0 : [dict get $pt $node]}]"
                }
                incr k
            }
            set k 0
            foreach d $devs {
                lappend ctl "alter @Vd$k\[acmag\] = 1" "noise v(d$k,dd$k) Vd$k lin 4 $w0 $w1 1" "setplot previous" \
                    "let sd = sqrt(mean(onoise_spectrum^2))" "echo \"RESULT s${j}_$k \$&sd\"" \
                    "destroy all" "alter @Vd$k\[acmag\] = 0"
                incr k
            }
            incr j
        }
        lappend ctl ".endc"
        lappend decks [ng::write_deck $dir ${name}_[expr {$p0 / $chunk}] \
            [join [list [ng::header $S "rastab $cell device noise" $corner $temp 0] [join $L \n] [join $ctl \n]] \n]]
    }
    return $decks
}

# The densities (A^2/Hz) of the noisy devices at each point: a list per point.
proc noise::densities {S cell corner temp dir name points {jobs 1}} {
    variable chunk
    set decks [density_decks $S $cell $corner $temp $dir $name $points]
    set nd [llength [noisy_devices $S $cell]]
    set out {}
    set rs [ng::run_many $decks {} $jobs "$cell $corner/$temp device noise"]
    set p0 0
    foreach d $decks r $rs {
        set np [expr {min($chunk, [llength $points] - $p0)}]
        for {set j 0} {$j < $np} {incr j} {
            set pt {}
            for {set k 0} {$k < $nd} {incr k} {
                if {![dict exists $r s${j}_$k]} { ng::die "device noise: no result s${j}_$k in $d; see [ng::log_of $d]" }
                set v [dict get $r s${j}_$k]
                if {![string is double -strict $v] || $v < 0} { ng::die "device noise: s${j}_$k = '$v' in $d" }
                lappend pt [expr {$v * $v}]
            }
            lappend out $pt
        }
        incr p0 $np
    }
    if {[llength $out] != [llength $points]} { ng::die "device noise: [llength $out] of [llength $points] points" }
    return $out
}

# The nodes whose voltages set the devices' bias (VGND left out).
proc noise::bias_nodes {S cell} {
    set nodes {}
    foreach d [noisy_devices $S $cell] {
        foreach role {d g s b} {
            set n [dict get $d $role]
            if {$n ne "VGND" && $n ni $nodes} { lappend nodes $n }
        }
    }
    return $nodes
}

# --- density profiles ---------------------------------------------------------

# Along the release: the mismatch-free cell (bench loads of balance_skew.tcl)
# released at knob (its balance point) at t0; the node voltages every `step`
# from t0 - lead to t0 + tjudge, and every device's density there. Returns
# {devs <names> taus <tau list> S <per tau: per device A^2/Hz>} (tau from the
# release), cached under build/noise/<tag>/<corner>_<temp>/.
proc noise::profile {S cell corner temp knob lead tjudge {tag ""} {jobs 1}} {
    variable step
    set dir [ng::build_dir noise {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp]
    set o [dict merge [bal::defaults $S $cell] [dict create count 1 corner $corner temp $temp]]
    set t0 [dict get $o t0]
    if {$lead > $t0 + 1e-15} { ng::die "noise profile: lead $lead s is longer than the rest before the release ($t0 s)" }
    set nodes [bias_nodes $S $cell]
    set vecs [lmap n $nodes { string cat "v([net $S $cell $n 0])" }]
    set wave [file join $dir ${cell}_trajectory.txt]
    set ctl [list ".control" "set num_threads=1" [bal::init_lines 1 kv] "let const.kv\[0\] = $knob" \
        [bal::apply_lines $S $cell $o] \
        "tran $step [expr {$t0 + $tjudge + $step}] 0 1e-12" "linearize [join $vecs]" "wrdata $wave [join $vecs]" ".endc"]
    set deck [ng::write_deck $dir ${cell}_trajectory [join [list [ng::header $S "rastab $cell release trajectory" $corner $temp 0] \
        [bal::netlist $S $cell $o] [join $ctl \n]] \n]]
    ng::run $deck
    set fh [open $wave]; set t [read $fh]; close $fh
    set points {}; set taus {}
    foreach line [split $t \n] {
        if {[llength $line] < 2 * [llength $nodes]} continue
        set tt [lindex $line 0]
        set tau [expr {$tt - $t0}]
        if {$tau < -$lead - 1e-15 || $tau > $tjudge + 1e-15} continue
        set pt [dict create]
        foreach n $nodes {- val} $line { dict set pt $n $val }
        lappend points $pt
        lappend taus [expr {round($tau / $step) * $step}]
    }
    if {[llength $taus] < 3} { ng::die "noise profile: no trajectory points in $wave" }
    set s [densities $S $cell $corner $temp $dir ${cell}_dens $points $jobs]
    set prof [dict create devs [lmap d [noisy_devices $S $cell] { dict get $d name }] taus $taus S $s]
    set fh [open [file join $dir ${cell}_profile.tcl] w]; puts $fh $prof; close $fh
    return $prof
}

# At rest: the cell's DC operating point at rest (mode static of cell_lines)
# and every device's density there, over a record of trec.
proc noise::static_profile {S cell corner temp trec {tag ""}} {
    set dir [ng::build_dir noise {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp]
    set nodes [bias_nodes $S $cell]
    set ctl [list ".control" "set num_threads=1" "op"]
    foreach n $nodes {
        lappend ctl "let vv = v([net $S $cell $n 0])" "echo \"RESULT v_$n \$&vv\""
    }
    lappend ctl ".endc"
    set deck [ng::write_deck $dir ${cell}_rest_op [join [list [ng::header $S "rastab $cell rest op" $corner $temp 0] \
        [cell_lines $S $cell static] [join $ctl \n]] \n]]
    set r [ng::run $deck [lmap n $nodes { string cat v_ $n }]]
    set pt [dict create]
    foreach n $nodes { dict set pt $n [dict get $r v_$n] }
    set s [lindex [densities $S $cell $corner $temp $dir ${cell}_rest [list $pt]] 0]
    dict create devs [lmap d [noisy_devices $S $cell] { dict get $d name }] taus [list 0 $trec] S [list $s $s]
}

# --- transient sources --------------------------------------------------------

# A standard normal sample (Box-Muller on Tcl's seeded rand()).
proc noise::gauss {} {
    set u1 [expr {rand()}]
    while {$u1 <= 0} { set u1 [expr {rand()}] }
    expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * rand())}
}

# Per device, the sigma of the samples at the sample instants tau0, tau0 + ts,
# ... up to the profile's last tau (linear in the density between profile points).
proc noise::sigmas {prof} {
    variable ts
    set taus [dict get $prof taus]
    set S [dict get $prof S]
    set nd [llength [dict get $prof devs]]
    set t [lindex $taus 0]
    set tend [lindex $taus end]
    set j 0
    set out {}
    while {$t <= $tend + 0.5 * $ts} {
        while {$j < [llength $taus] - 2 && [lindex $taus $j+1] < $t} { incr j }
        set a [lindex $taus $j]; set b [lindex $taus $j+1]
        set w [expr {$b > $a ? min(1.0, max(0.0, ($t - $a) / ($b - $a))) : 0.0}]
        set sa [lindex $S $j]; set sb [lindex $S $j+1]
        lappend out [lmap x $sa y $sb { expr {sqrt(((1 - $w) * $x + $w * $y) / (2 * $ts))} }]
        set t [expr {$t + $ts}]
    }
    return $out
}

# Source lines for copies X0..X<count-1>: per noisy device a piecewise-linear
# current source between its drain and source, Gaussian samples every ts whose
# sigma follows the profile from each release in `releases` (the profile's taus
# are relative to a release), zero outside. Seeded: reproducible. With scaled 1
# the sources are behavioural (v(nsc) times the sample record, a bench-only
# switch: the DC source VNSC turns the noise off and on).
proc noise::source_lines {S cell count prof releases seed {scaled 0}} {
    variable ts
    expr {srand($seed)}
    set devs [noisy_devices $S $cell]
    if {[lmap d $devs { dict get $d name }] ne [dict get $prof devs]} {
        ng::die "noise profile of [dict get $prof devs] does not fit the devices of $cell"
    }
    set sig [sigmas $prof]
    set tau0 [lindex [dict get $prof taus] 0]
    set L {}
    for {set i 0} {$i < $count} {incr i} {
        set k 0
        foreach d $devs {
            set pts {0 0}
            foreach tr $releases {
                set t [expr {$tr + $tau0}]
                if {$t - $ts > [lindex $pts end-1]} { lappend pts [format %.6e [expr {$t - $ts}]] 0 }
                foreach row $sig {
                    lappend pts [format %.6e $t] [format %.4e [expr {[lindex $row $k] * [gauss]}]]
                    set t [expr {$t + $ts}]
                }
                lappend pts [format %.6e $t] 0
            }
            set dn [net $S $cell [dict get $d d] $i]
            set sn [net $S $cell [dict get $d s] $i]
            set line [expr {$scaled ? "VNZ${i}_$k nz${i}_$k 0 pwl(" : "INZ${i}_$k $dn $sn pwl("}]
            set c 0
            foreach {t v} $pts {
                append line " $t $v"
                if {[incr c] % 16 == 0} { append line "\n+ " }
            }
            lappend L "$line )"
            if {$scaled} { lappend L "BNZ${i}_$k $dn $sn I = v(nsc) * v(nz${i}_$k)" }
            incr k
        }
    }
    if {$scaled} { lappend L "VNSC nsc 0 dc 1" }
    join $L \n
}

# --- the static check ---------------------------------------------------------
#
# The cell at rest, v(xa) - v(xb) through the same bench-only two-pole filter
# (noiseless, corner fcheck) in both analyses: .noise integrates the filtered
# output over fmin..fmax; the transient, with the per-device sources sized from
# the devices' densities at rest, gives its rms over a record of trec. The
# filter keeps the comparison in the band where the decisions are made (a few
# GHz): at rest the nodes are held by on devices and their noise reaches tens of
# GHz, where samples every ts (and their linear interpolation) roll off.
namespace eval noise { variable fcheck 3e9 }

proc noise::filter_lines {} {
    variable fcheck
    set c [expr {1.0 / (2 * acos(-1) * 1e3 * $fcheck)}]
    join [list "EF1 f1 0 x0.xa x0.xb 1" "RF1 f1 f2 1k noisy=0" "CF1 f2 0 $c" \
        "EF2 f3 0 f2 0 1" "RF2 f3 fo 1k noisy=0" "CF2 fo 0 $c"] \n
}

# .noise of the filtered output at rest: RESULT onoise (V rms).
proc noise::static_reference {S cell corner temp {tag ""}} {
    variable fmin
    set dir [ng::build_dir noise {*}[expr {$tag eq "" ? {} : [list $tag]}] ${corner}_$temp]
    set ctl [list ".control" "set num_threads=1" "noise v(fo) ITEST dec 20 $fmin [fmax] 1" \
        {let on = onoise_total} {echo "RESULT onoise $&on"} ".endc"]
    set deck [ng::write_deck $dir ${cell}_static_filtered [join [list \
        [ng::header $S "rastab $cell .noise at rest, filtered" $corner $temp 0] \
        [cell_lines $S $cell static] [filter_lines] "ITEST x0.xb x0.xa dc 0 ac 1" [join $ctl \n]] \n]]
    dict get [ng::run $deck onoise] onoise
}

# The transient at rest: RESULT rms of the filtered output over trec (after
# the filter has settled, 2 ns).
proc noise::static_tran_deck {S cell dir name corner temp prof seed {trec 100e-9}} {
    variable ts
    set ctl [list ".control" "set num_threads=1" \
        "tran 1e-12 $trec 0 $ts" \
        "linearize v(fo)" "let d = v(fo)\[[expr {int(2e-9 / 1e-12)}],[expr {int($trec / 1e-12) - 1}]\]" \
        "let m = mean(d)" "let r = sqrt(mean((d-m)*(d-m)))" \
        {echo "RESULT rms $&r"} ".endc"]
    set text [join [list [ng::header $S "rastab $cell static transient noise" $corner $temp 0] \
        [cell_lines $S $cell static] [filter_lines] [source_lines $S $cell 1 $prof {0} $seed] [join $ctl \n]] \n]
    ng::write_deck $dir $name $text
}
