# The hand analysis (hand/analysis.tcl) held to simulation at tt/27 C, for
# every cell: the regeneration time constant tau (bench/regeneration.tcl: the
# slope of the resolution time against the log of the distance from the
# balance point), the energy per evaluation (the nominal clocked run, make
# nominal) and the balance-skew spread Sigma (the CI Monte Carlo, make
# characterize), each within a factor of 1.45 either way. A figure that agrees
# within 1.38 leaves that band when it is off by a factor of 2 either way (a
# units slip): the planted cases double and halve every hand figure and must
# fail.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root hand analysis.tcl]
source [file join $tl_root bench regeneration.tcl]

set S [spec::load]
set F 1.45
set cells [dict keys [dict get $S cells]]

lassign [ha::figures $S] T B hand
set rg [regen::measure $S $cells]
set nominal [slurp [file join [ng::build_dir results] nominal.tcl]]

# the simulated figures, or the reason there are none
proc sim_figures {c} {
    global rg nominal S
    set out [dict create tau [dict get $rg $c tau]]
    if {$nominal ne "" && [dict exists $nominal $c energy_fJ]} {
        set e [dict get $nominal $c energy_fJ]
        dict set out e [expr {[tcl::mathop::+ {*}$e] / [llength $e] * 1e-15}]
    }
    set f [file join [ng::build_dir results ci] ${c}_tt_27.tcl]
    if {[file readable $f]} { dict set out Sigma [dict get [slurp $f] Sigma] }
    return $out
}
proc compare {c hand sim scale F} {
    set bad {}
    set lines {}
    foreach {k unit mult} {tau ps 1e12 e fJ 1e15 Sigma ps 1e12} {
        if {![dict exists $sim $k]} { lappend bad "no simulated $k"; continue }
        set h [expr {[dict get $hand $k] * $scale}]
        set r [expr {[dict get $sim $k] / $h}]
        lappend lines [format "%s %.2f %s (hand) / %.2f %s (sim): ratio %.2f" $k [expr {$h * $mult}] $unit [expr {[dict get $sim $k] * $mult}] $unit $r]
        if {$r > $F || $r < 1.0 / $F} { lappend bad [format "%s ratio %.2f outside 1/%.2f..%.2f" $k $r $F $F] }
    }
    list $bad [join $lines {; }]
}

foreach c $cells {
    test hand_matches_simulation_$c {
        lassign [compare $c [dict get $hand $c] [sim_figures $c] 1.0 $F] bad line
        puts "  $c: $line"
        if {[llength $bad]} { return [join $bad {; }] }
    }
}
foreach {name scale} {doubled 2.0 halved 0.5} {
    test fault_hand_check_catches_figures_$name {
        foreach c $cells {
            lassign [compare $c [dict get $hand $c] [sim_figures $c] $scale $F] bad line
            # every one of the three figures must leave the band
            if {[llength $bad] < 3} { return "$c with every hand figure x$scale: only [llength $bad] of 3 caught ($line)" }
        }
        puts "  every hand figure x$scale: all three figures of every cell outside the band"
    }
}
done
