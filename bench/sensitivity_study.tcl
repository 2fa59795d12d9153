# bench/sensitivity_study.tcl -- the sizing study: how each cell's sizes move
# its MNR and its energy, by linear response (bench/sensitivity.tcl), and what
# the best of them asks of the bank. Writes docs/sensitivity.md; nothing in it
# is typed in.
#
#   tclsh bench/sensitivity_study.tcl ?-report 1? ?-corners {cell {{c t} ...} ...}?
#                                     ?-resume 1? ?-bank 0? ?variant ...?
#   (-report 1: only the document, from the runs already made; -corners: the
#   study corners run for the named cells, tt/27 C always among them, the
#   four below for any cell not named; -resume 1: keep a variant's results
#   when its copy of the spec is unchanged; -bank 0: no bank of the best)
#
# Every variant runs in its own build tree (build/study/<variant>/) from its own
# copy of the spec with the variant's sizes, at tt/27 C and at the three -40 C
# corners: the full run (make mc-full, docs/characterization.md) finds each
# cell's highest MNR at one of them (the least thermal noise against the same
# mismatch), and not at the same one for every cell: the NOR latch's at ss/-40
# (15.6, against 13.8 at ff/-40), the NAND latch's at ff/-40, the StrongARM's at
# tt/-40. Per variant and corner: Sigma, sigma_n and MNR by linear response,
# each device's share; per variant the energy per evaluation from the nominal
# clocked run at tt/27 C. A variant's worst corner is the study corner of its
# highest MNR; the N a zero-mean Gaussian mismatch of that MNR needs for 0.99
# bit in 99 % of banks comes from the entropy model (model/entropy.py nreq).
# The document sets each spec-sized cell's worst study corner beside the corner
# of its highest Monte Carlo MNR in the full run (build/results/full, when
# make mc-full has run). For the variant with the least N x energy at its
# worst corner, the bank of that N is simulated (bench/bank_bench.tcl) at
# tt/27 C.

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval study {
    # name cell {size value ...} judge: the variants (sizes over the spec's)
    # and the judging instant of their benches, written into each variant's
    # copy of the spec (the long-gate StrongARMs resolve more slowly)
    variable variants {
        nor_spec     nor  {}                                                    0.8e-9
        nor_long     nor  {l 0.25}                                              0.8e-9
        nand_spec    nand {}                                                    0.8e-9
        sa_spec      sa   {}                                                    2e-9
        sa_issue     sa   {wt 0.42}                                             2e-9
        sa_old       sa   {wt 1.68 win 0.84 wn 0.84 wp 0.84 wpre 0.84 bwn 0.84 bwp 0.84 lin 0.15 ln 0.15} 0.8e-9
        sa_small     sa   {wt 0.84 win 0.5 lin 0.5 wn 0.5 ln 0.5 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_mid       sa   {wt 0.84 win 0.5 lin 0.5 wn 0.7 ln 0.7 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_long      sa   {wt 1.0  win 0.5 lin 0.5 wn 0.5 ln 1.0 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_big_input sa   {wt 0.84 win 1.0 lin 1.0 wn 1.0 ln 0.5 wp 0.42 lp 0.15 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_ln15      sa   {wt 0.84 win 0.42 lin 0.5 wn 0.42 ln 1.5 wp 0.42 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_lin1      sa   {wt 0.84 win 0.42 lin 1.0 wn 0.42 ln 1.0 wp 0.42 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_lin015    sa   {wt 0.84 win 0.42 lin 0.15 wn 0.42 ln 1.0 wp 0.42 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_lp03      sa   {wt 0.84 win 0.42 lin 0.5 wn 0.42 ln 1.0 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
        sa_wn084     sa   {wt 0.84 win 0.42 lin 0.5 wn 0.84 ln 1.0 wp 0.42 wpre 0.42 bwn 0.42 bwp 0.42} 2e-9
    }
    variable corners {{tt 27} {tt -40} {ss -40} {ff -40}}
    # the command line, for the document
    variable command "tclsh bench/sensitivity_study.tcl"
}

proc study::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# A copy of the spec with one cell's sizes changed, in its own build tree.
proc study::setup {S name cell sizes tj} {
    set root [ng::build_dir study $name]
    set d [dict remove $S _file]
    dict set d cells $cell judge value $tj
    foreach {k v} $sizes {
        if {![dict exists $d cells $cell sizes $k]} { ng::die "variant $name: no size '$k' in cell $cell" }
        dict set d cells $cell sizes $k value $v
    }
    set venv [file join $root venv]
    if {![file exists $venv]} { file link -symbolic $venv [file join [ng::build_dir] venv] }
    set f [file join $root spec.tcl]
    set same [expr {[file readable $f] && [string trim [slurp $f]] eq [string trim $d]}]
    set fh [open $f w]; puts $fh $d; close $fh
    spec::load $f
    list $root $f $same
}

proc study::nreq {mnr} {
    set py [file join [ng::build_dir] venv bin python]
    set r [dict create]
    foreach line [split [exec $py [file join $spec::root model entropy.py] nreq $mnr] \n] {
        if {[llength $line] == 2} { dict set r {*}$line }
    }
    return $r
}

# Per variant, from its runs: {name cell sizes energy_fJ per-corner worst-MNR
# N worst-corner}, "" where a run is missing; and the best variant {name N*energy N cell}
# (the least N x energy at its worst corner), "" if none has all its figures.
proc study::rows {vs} {
    variable corners
    set rows {}
    set best ""
    foreach {name cell sizes tj} $vs {
        set root [ng::build_dir study $name]
        set nom [file join $root results nominal.tcl]
        # energy per evaluation: the cell's supply and its input pins' drivers
        set e ""
        if {[file readable $nom]} {
            set nd [dict get [slurp $nom] $cell]
            set e [format %.1f [expr {[lindex [dict get $nd energy_fJ] 0] + [lindex [dict get $nd pin_fJ] 0]}]]
        }
        # the worst of the corners this variant ran (none without tt/27 C)
        set worst ""
        set wct ""
        set per {}
        foreach ct $corners {
            lassign $ct corner temp
            set f [file join $root sensitivity ${cell}_${corner}_$temp result.tcl]
            if {![file readable $f]} { lappend per [list $ct ""]; continue }
            set r [slurp $f]
            lappend per [list $ct $r]
            if {$worst eq "" || [dict get $r mnr] > $worst} { set worst [dict get $r mnr]; set wct $ct }
        }
        if {[lindex $per 0 1] eq ""} { set worst ""; set wct "" }
        # N as the model prints it ("> nmax" when not reached)
        set n ""
        if {$worst ne ""} {
            set q [nreq $worst]
            set n [spec::ncells [dict get $q N_yield99] [dict get $q nmax]]
        }
        lappend rows [list $name $cell $sizes $e $per $worst $n $wct]
        if {[string is integer -strict $n] && $e ne "" && ($best eq "" || $n * $e < [lindex $best 1])} { set best [list $name [expr {$n * $e}] $n $cell] }
    }
    list $rows $best
}

# The study's worst corner of each spec-sized cell beside the corner of its
# highest Monte Carlo MNR in the full run (build/results/full, make mc-full):
# lines of the document.
proc study::full_run_corners {S rows} {
    set dir [file join [ng::build_dir results] full]
    set L [list "" "## The study's corners against the full run" ""]
    if {![llength [glob -nocomplain -directory $dir *.tcl]]} {
        lappend L "No results of the full run under build/results/full (\`make mc-full\`): the worst corners above are not" \
            "compared with the Monte Carlo's."
        return $L
    }
    lappend L "Each spec-sized cell's worst study corner (linear response) beside the corner of its highest MNR in the full run" \
        "(\`make mc-full\`: 500 Monte Carlo samples, nine corners; docs/characterization.md)." "" \
        "| cell | worst study corner (MNR, linear response) | highest MNR of the full run (corner) | full run's MNR at the study's worst corner |" \
        "|---|---|---|---|"
    foreach row $rows {
        lassign $row name cell sizes e per worst n wct
        if {[llength $sizes] || $wct eq ""} continue
        set best ""; set bct ""; set at "-"
        foreach ct [spec::corner_list $S all] {
            set f [file join $dir ${cell}_[join $ct _].tcl]
            if {![file readable $f]} continue
            set m [dict get [slurp $f] mnr]
            if {$best eq "" || $m > $best} { set best $m; set bct $ct }
            if {$ct eq $wct} { set at [format %.1f $m] }
        }
        if {$best eq ""} continue
        lappend L [format "| %s | %s (%.2f) | %.1f (%s) | %s |" [dict get $S cells $cell title] [join $wct /] $worst $best [join $bct /] $at]
    }
    # each spec-sized cell's prediction against the Monte Carlo and probit of
    # the full run, at every study corner both have
    lappend L "" "Each spec-sized cell's linear response (this study) against the Monte Carlo (Sigma, 500 samples) and the" \
        "probit (sigma_n) of the full run at the same corner:" "" \
        "| cell | corner | Sigma (ps) LR / MC | sigma_n (fs) LR / probit | MNR LR / MC and probit (95 % interval) |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name cell sizes e per
        if {[llength $sizes]} continue
        foreach p $per {
            lassign $p ct r
            set f [file join $dir ${cell}_[join $ct _].tcl]
            if {$r eq "" || ![file readable $f]} continue
            set m [slurp $f]
            lappend L [format "| %s | %s | %.3f / %.3f | %.0f / %.0f | %.2f / %.2f (%.2f..%.2f) |" [dict get $S cells $cell title] [join $ct /] \
                [expr {[dict get $r Sigma_t] * 1e12}] [expr {[dict get $m Sigma] * 1e12}] \
                [expr {[dict get $r sigma_n_t] * 1e15}] [expr {[dict get $m sigma_n] * 1e15}] \
                [dict get $r mnr] [dict get $m mnr] [dict get $m mnr_lo] [dict get $m mnr_hi]]
        }
    }
    return $L
}

# The StrongARM's device roles: the devices of each.
variable study::sa_roles {
    tail      {XT}
    input     {XIA XIB}
    "latch N" {XNA XNB}
    "latch P" {XPA XPB}
    precharge {XRXA XRXB XRPA XRPB}
    buffers   {XPQ XNQ XPQN XNQN}
}

# Per StrongARM variant at tt/27 C: the offset and noise of each device role
# (the root sum of squares of its devices' shares, mV at the inputs), energy
# and the cell's area (its layout drawn at the variant's sizes, when the
# study ran it): lines of the document.
proc study::sa_roles {S rows} {
    variable sa_roles
    set L [list "" "## The StrongARM's offset and noise by device role (tt/27 C)" "" \
        "Each role's share of the offset (Sigma) and of the noise (sigma_n) at the inputs, in mV: the root sum of squares of" \
        "its devices' shares (bench/sensitivity.tcl). Area: the KLayout box of the cell drawn at the variant's sizes" \
        "(layout/layout.tcl in the variant's build tree); \"-\" where that drawing did not run or did not pass." "" \
        "| variant | [join [lmap r [dict keys $sa_roles] { string cat "$r offset | $r noise" }] { | }] | Sigma | sigma_n | MNR | energy (fJ) | area (um^2) |" \
        "|[string repeat "---|" [expr {2 * [dict size $sa_roles] + 6}]]"]
    foreach row $rows {
        lassign $row name cell sizes e per
        if {$cell ne "sa"} continue
        set r [lindex [lindex $per 0] 1]
        if {$r eq ""} continue
        set cols {}
        dict for {role devs} $sa_roles {
            set m 0.0; set n 0.0
            foreach d $devs {
                if {![dict exists $r devices $d]} continue
                set m [expr {$m + [dict get $r devices $d mismatch] ** 2}]
                set n [expr {$n + [dict get $r devices $d noise] ** 2}]
            }
            lappend cols [format %.1f [expr {sqrt($m) * 1e3}]] [format %.2f [expr {sqrt($n) * 1e3}]]
        }
        set lay [file join [ng::build_dir study $name] results layout sa.tcl]
        set area "-"
        if {[file readable $lay]} {
            set ld [slurp $lay]
            if {[dict exists $ld area] && [dict exists $ld complete] && [dict get $ld complete]} { set area [format %.2f [dict get $ld area]] }
        }
        lappend L [format "| %s | %s | %.1f | %.2f | %.2f | %s | %s |" $name [join $cols " | "] [expr {[dict get $r Sigma] * 1e3}] \
            [expr {[dict get $r sigma_n] * 1e3}] [dict get $r mnr] [expr {$e eq "" ? "-" : $e}] $area]
    }
    return $L
}

# The document.
proc study::report {S rows best} {
    variable corners
    set L [list "# Sizing study by linear response" "" \
        "Generated by \`$study::command\` (with -resume 1, the runs of earlier calls are kept). Each cell's balance-skew spread Sigma and noise skew sigma_n" \
        "are predicted device by device (bench/sensitivity.tcl): every device's threshold sensitivity times its threshold" \
        "spread from the kit's local mismatch, and every device's impulse sensitivity against its noise density along the" \
        "release (the same densities that size the transient sources). The characterization holds its Monte Carlo and probit" \
        "figures to this prediction (a test). Worst corner: the corner of the variant's highest MNR among the study corners it" \
        "ran (\"-\": a corner not run). N: the cells a" \
        "zero-mean Gaussian mismatch of that MNR needs for 0.99 bit in 99 % of banks (model/entropy.py nreq). Energy: supply" \
        "energy per evaluation of the lone cell in the nominal clocked run at tt/27 C (both outputs loaded with an xor2_1 input)," \
        "with what the drivers of its input pins draw (the StrongARM's clock pin; the latches' S and R)." "" \
        "| variant | cell | sizes (um) | MNR [join [lmap ct $corners { join $ct / }] { | MNR }] | worst corner | N (99 % of banks) | energy per evaluation (fJ) | N x energy (pJ) |" \
        "|[string repeat "---|" [expr {7 + [llength $corners]}]]"]
    foreach row $rows {
        lassign $row name cell sizes e per worst n wct
        set m [lmap p $per { lassign $p ct r; expr {$r eq "" ? "-" : [format %.2f [dict get $r mnr]]} }]
        set sz [expr {[llength $sizes] ? [join $sizes " "] : "the spec's"}]
        lappend L [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $name $cell $sz [join $m " | "] [expr {$wct eq "" ? "-" : [join $wct /]}] \
            [expr {$n eq "" ? "-" : $n}] [expr {$e eq "" ? "-" : $e}] \
            [expr {![string is integer -strict $n] || $e eq "" ? "-" : [format %.2f [expr {$n * $e / 1000.0}]]}]]
    }
    lappend L "" "The spec's sizing of each cell is its *_spec variant; why the StrongARM's is the one chosen, from these" \
        "figures: docs/attempts.md (attempts 4 and 5)."
    lappend L {*}[full_run_corners $S $rows]
    lappend L {*}[sa_roles $S $rows]
    lappend L "" "## Where each cell's mismatch and noise come from (tt/27 C)" "" \
        "Per device: its threshold spread, its share of Sigma and of sigma_n (time units; the StrongARM in mV at its inputs)." ""
    foreach row $rows {
        lassign $row name cell sizes e per
        if {![string match *_spec $name]} continue
        set r [lindex [lindex $per 0] 1]
        if {$r eq ""} continue
        set u [expr {[dict get $S cells $cell kind] eq "latch" ? "ps" : "mV"}]
        set f [expr {$u eq "ps" ? 1e12 : 1e3}]
        lappend L "**[dict get $S cells $cell title]** (Sigma [format %.3f [expr {[dict get $r Sigma_t]*1e12}]] ps, sigma_n [format %.1f [expr {[dict get $r sigma_n_t]*1e15}]] fs, MNR [format %.2f [dict get $r mnr]])" "" \
            "| device | sigma_Vth (mV) | share of Sigma ($u) | share of sigma_n ($u) |" "|---|---|---|---|"
        dict for {d x} [dict get $r devices] {
            lappend L [format "| %s | %.1f | %.3f | %.4f |" $d [expr {[dict get $x sigma_vth]*1e3}] [expr {[dict get $x mismatch]*$f}] [expr {[dict get $x noise]*$f}]]
        }
        lappend L ""
    }
    # the bank of the best variant
    set bank [file join [ng::build_dir study] bank.tcl]
    if {$best ne "" && [file readable $bank]} {
        set b [slurp $bank]
        lassign $best bname - bn bcell
        set vdd [spec::value $S supply vdd]
        set f [spec::value $S clock freq]
        set ioh [expr {[dict get $b i_clock] + [dict get $b i_logic]}]
        set e_cell [expr {[dict get $b i_cells] * $vdd / $f / $bn}]
        set e_oh [expr {$ioh * $vdd / $f / $bn}]
        set lim [dict get $S limits bank_current limit]
        lappend L "## The bank of the best variant" "" \
            [format "The least N x energy at its worst corner: **%s**, N = %d. Its bank of %d cells (schematic, tt/27 C, mismatch seed 1):" $bname $bn $bn] "" \
            "| figure | value |" "|---|---|" \
            [format "| average supply current | %.1f uA (limit %s uA) |" [expr {[dict get $b i_avg]*1e6}] $lim] \
            [format "| the cells | %.1f uA (%.1f fJ per cell and evaluation) |" [expr {[dict get $b i_cells]*1e6}] [expr {$e_cell*1e15}]] \
            [format "| clock gate and tree | %.1f uA |" [expr {[dict get $b i_clock]*1e6}]] \
            [format "| XOR tree and flops | %.1f uA |" [expr {[dict get $b i_logic]*1e6}]] \
            [format "| worst resolution after release | %.0f ps |" [expr {[dict get $b worst_resolution]*1e12}]] "" \
            [format "What the limit allows: %s uA at %.0f MHz and %.1f V is %.2f pJ per output bit, %.1f fJ per cell and evaluation" \
                $lim [expr {$f/1e6}] $vdd [expr {$lim*1e-6*$vdd/$f*1e12}] [expr {$lim*1e-6*$vdd/$f/$bn*1e15}]] \
            [format "at N = %d, clock, XOR tree and flops included. This variant spends %.1f fJ (%.1f in the cell, %.1f in its share of" \
                $bn [expr {($e_cell+$e_oh)*1e15}] [expr {$e_cell*1e15}] [expr {$e_oh*1e15}]] \
            "the rest) in the schematic."
        # what the layout adds, as measured on the spec's bank
        set top [dict get $S bank topology]
        set N [spec::value $S bank N]
        set fs [file join [ng::build_dir results bank_ci] ${top}_tt_27.tcl]
        set fx [file join [ng::build_dir results bank_ci_extracted] ${top}_tt_27.tcl]
        if {[file readable $fs] && [file readable $fx]} {
            set is [dict get [slurp $fs] i_avg]; set ix [dict get [slurp $fx] i_avg]
            lappend L [format "The layout adds its wiring to that: the spec's %s bank of %d, laid out and extracted, draws %.2f times its schematic current." \
                [dict get $S cells $top title] $N [expr {$ix / $is}]]
        }
        lappend L ""
    }
    set out [file join $spec::root docs sensitivity.md]
    set fh [open $out w]; puts $fh [join $L \n]; close $fh
    puts "wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "sensitivity_study.tcl"} {
    set S [spec::load]
    # as typed in a shell: an argument with spaces in double quotes
    set study::command [join [concat {tclsh bench/sensitivity_study.tcl} \
        [lmap a $argv { expr {[string match "* *" $a] ? "\"$a\"" : $a} }]]]
    set o [dict create]
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a]} { dict set o [string range $a 1 end] [lindex $argv [incr i]] } else { lappend names $a }
    }
    set vs {}
    foreach {name cell sizes tj} $study::variants {
        if {[llength $names] && $name ni $names} continue
        lappend vs $name $cell $sizes $tj
    }
    if {![dict exists $o report]} {
        set cmds {}; set logs {}
        set tclsh [info nameofexecutable]
        set b [file join $spec::root bench]
        foreach {name cell sizes tj} $vs {
            lassign [study::setup $S $name $cell $sizes $tj] root f same
            # -resume 1: a result of the same spec is kept
            set keep [expr {[dict exists $o resume] && [dict get $o resume] && $same}]
            set penv "RASTAB_SPEC='$f' RASTAB_BUILD='$root' RASTAB_JOBS=1"
            set cts $study::corners
            if {[dict exists $o corners] && [dict exists [dict get $o corners] $cell]} {
                set cts [dict get $o corners $cell]
                if {{tt 27} ni $cts} { ng::die "-corners: $cell without tt 27" }
                foreach ct $cts { if {$ct ni $study::corners} { ng::die "-corners: $cell at [join $ct /], not a study corner" } }
            }
            foreach ct $cts {
                if {$keep && [file readable [file join $root sensitivity ${cell}_[join $ct _] result.tcl]]} continue
                lappend cmds "exec env $penv $tclsh [file join $b sensitivity.tcl] -cell $cell -corner [lindex $ct 0] -temp [lindex $ct 1]"
                lappend logs [file join $root sens_[join $ct _].log]
            }
            if {!($keep && [file readable [file join $root results nominal.tcl]])} {
                lappend cmds "exec env $penv $tclsh [file join $b nominal.tcl]"
                lappend logs [file join $root nominal.log]
            }
            # the StrongARM drawn at the variant's sizes, for its area
            if {$cell eq "sa" && !($keep && [file readable [file join $root results layout sa.tcl]])} {
                lappend cmds "exec env $penv $tclsh [file join $spec::root layout layout.tcl] sa"
                lappend logs [file join $root layout.log]
            }
        }
        puts "sizing study: [expr {[llength $vs] / 4}] variant(s), [llength $cmds] runs"
        foreach st [ng::run_jobs $cmds $logs 0 "sizing study"] log $logs {
            if {$st} { puts stderr "sizing study run failed: [lindex [split [string trim [study::slurp $log]] \n] end] ($log)" }
        }
    }
    # the bank of the best variant at the N it needs
    lassign [study::rows $vs] rows best
    if {$best ne "" && ![dict exists $o report] && !([dict exists $o bank] && ![dict get $o bank])} {
        lassign $best name - n cell
        set root [ng::build_dir study $name]
        set f [file join $root spec.tcl]
        set out [exec env RASTAB_SPEC=$f RASTAB_BUILD=$root [info nameofexecutable] [file join $spec::root bench bank_bench.tcl] -one "$cell $n tt 27" 2>@1]
        puts [lindex [split $out \n] end]
        set rf [lindex [glob [file join $root results bank_ci ${cell}_tt_27*.tcl]] 0]
        file copy -force $rf [file join [ng::build_dir study] bank.tcl]
    }
    study::report $S $rows $best
}
