# The hand-over views. The behavioural Verilog model (views/rastab_bank.v) in
# Icarus Verilog: VALID rises after the bank's measured start-up latency and
# falls with EN, and OUT's statistics match the configured bias; both checks
# fail on a planted mismatch. The committed LEFs (views/) are the ones the
# layouts of this run produce, and the committed datasheet is the one this
# run's results give (regenerated into build/); the comparison fails on a
# planted difference.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root bench ngspice.tcl]
source [file join $tl_root bank bank.tcl]

set S [spec::load]
set dir [ng::build_dir tests verilog]
set model [file join $tl_root views rastab_bank.v]
set tb [file join $tl_root tests verilog tb_rastab_bank.v]

# Simulate the model with the given parameters; returns dict latency ones n validlow.
proc sim {latency bias} {
    global dir model tb
    if {[auto_execok iverilog] eq ""} { error "iverilog not found on PATH" }
    set vvp [file join $dir tb_${latency}_$bias.vvp]
    exec iverilog -g2012 -o $vvp -P tb.LATENCY=$latency -P tb.BIAS_PPM=$bias $model $tb
    set out [exec vvp -n $vvp]
    regexp {LATENCY (\d+)} $out -> lat
    regexp {ONES (\d+) OF (\d+)} $out -> ones n
    regexp {VALIDLOW (\d)} $out -> vl
    dict create latency $lat ones $ones n $n validlow $vl
}

# The statistics check: measured P(1) within 4.5 standard errors of 1/2 - bias.
proc bias_ok {r bias} {
    set p [expr {0.5 - $bias * 1e-6}]
    set n [dict get $r n]
    set m [expr {double([dict get $r ones]) / $n}]
    expr {abs($m - $p) <= 4.5 * sqrt($p * (1 - $p) / $n)}
}

# The latency the transistor-level bank measured (bank bench, tt/27 C).
set f [file join [ng::build_dir results bank_ci] [dict get $S bank topology]_tt_27.tcl]
set b [slurp $f]
set lat [expr {$b ne "" ? [dict get $b startup_cycles] : 1}]
set bias 20000

set r [sim $lat $bias]
test model_latency_matches_bank {
    if {$b eq ""} { return "no bank results $f (make bank)" }
    if {[dict get $r latency] != $lat} { return "VALID after [dict get $r latency] edges, the bank needs $lat" }
}
test model_bias_statistics {
    puts "  [dict get $r ones] ones in [dict get $r n] samples, configured P(1) = [expr {0.5 - $bias * 1e-6}]"
    if {![bias_ok $r $bias]} { return "P(1) off the configured bias" }
}
test model_valid_falls_with_enable {
    if {![dict get $r validlow]} { return "VALID stayed high after EN fell" }
}
test checks_catch_planted_mismatch {
    # a model built with another latency and bias must fail both checks
    set w [sim [expr {$lat + 1}] 0]
    if {[dict get $w latency] == $lat} { return "latency check passed a model with latency [expr {$lat + 1}]" }
    if {[bias_ok $w $bias]} { return "bias check passed an unbiased model" }
}

# First difference between two texts: "" when equal.
proc first_diff {a b} {
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i + 1}]: committed '[string range [lindex $la $i] 0 90]', this run '[string range [lindex $lb $i] 0 90]'"
        }
    }
    return ""
}

set lefs {}
foreach c [dict keys [dict get $S cells]] {
    lappend lefs views/$c.lef [file join [ng::build_dir layout $c] [dict get $S cells $c subckt].lef]
}
lappend lefs views/rastab_bank.lef [file join [ng::build_dir bank_layout] [bank::name [dict get $S bank topology] [spec::value $S bank N]].lef]
test committed_lefs_match_the_layouts {
    foreach {v b} $lefs {
        set t [slurp [file join $tl_root $v]]
        if {$t eq ""} { return "no committed $v" }
        if {![file readable $b]} { return "no LEF $b from this run (make layout, make bank)" }
        set d [first_diff $t [slurp $b]]
        if {$d ne ""} { return "$v differs from $b ($d): run 'make views'" }
    }
}
set ds [file join [ng::build_dir tests views] datasheet.md]
test committed_datasheet_matches_the_results {
    lassign [run_cmd [info nameofexecutable] [file join $tl_root bench datasheet.tcl] -form ci -out $ds] st out
    if {$st} { return "datasheet generation failed: $out" }
    set d [first_diff [slurp [file join $tl_root docs datasheet.md]] [slurp $ds]]
    if {$d ne ""} { return "docs/datasheet.md differs from this run's ($d): run 'make datasheet'" }
}
test comparison_catches_a_changed_figure {
    set t [slurp $ds]
    if {$t eq ""} { return "no regenerated datasheet" }
    # one digit of the first figure in a table changed
    if {![regexp -indices {\| [0-9]+\.[0-9]} $t m]} { return "no figure found" }
    set i [expr {[lindex $m 1]}]
    set c [string index $t $i]
    set t2 [string replace $t $i $i [expr {($c + 1) % 10}]]
    if {[first_diff $t $t2] eq ""} { return "a changed figure went unnoticed" }
    puts "  planted: [first_diff $t $t2]"
}
done
