# The three cells at tt/27 C:
# - each resolves to complementary rails within half a clock period for both
#   signs of a 10 ps skew, Q following the sign (R released first: Q = 1);
# - the mismatch-free balance skew of each symmetric cell is within 10 fs of 0;
# - both checks fail on planted faults: patches of tests/cases/faults/ applied
#   to copies of the source tree in build/faults, whose own checks run on them.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root checks cell_checks.tcl]
source [file join $tl_root checks faults.tcl]

set S [spec::load]
set cells [dict keys [dict get $S cells]]

# one test per cell from a check's dict cell -> {ok msg ...}
proc per_cell {name res} {
    foreach c [dict keys $res] {
        test ${name}_$c {
            set r [dict get $res $c]
            puts "  $c[expr {[dict exists $r resolution] ? " (resolution [dict get $r resolution])" : ""}]: [dict get $r msg]"
            if {![dict get $r ok]} { return [dict get $r msg] }
        }
    }
}

per_cell resolve [cellcheck::resolve $S $cells]
per_cell nominal_balance [cellcheck::nominal_balance $S $cells]

# Independent check of the balance search: at the balance point plus and minus
# three resolutions the cell resolves to opposite rails, Q = 1 on the plus side;
# the same on four local-mismatch samples of the NOR cell (seed 3).
per_cell balance_cross_check [cellcheck::cross_check $S $cells]
test balance_cross_check_nor_mismatch {
    set r [dict get [cellcheck::cross_check $S nor {mismatch 1 seed 3 count 4}] nor]
    puts "  nor, 4 tt_mm samples: [dict get $r msg]"
    if {![dict get $r ok]} { return [dict get $r msg] }
}

# Planted faults: the checks above, run in a copy of the source tree that a
# patch of tests/cases/faults/ has damaged, must catch them. The copy's check
# `check` on `cell` ({ok msg ...}).
proc copy_check {patch cell check} {
    global S
    set root [faults::tree cells_${patch}_$cell]
    faults::apply $root [file join [faults::patch_dir] $patch.tcl] $S $cell
    faults::measure $root check [join [list "source checks/cell_checks.tcl" "set S \[spec::load\]" \
        "puts \"MEASURED \[list \[dict get \[cellcheck::$check \$S $cell\] $cell\]\]\""] \n]
}
# the cross-check catches a balance point reported 20 resolutions off, either
# way (the copy's search reports it so: balance_off_plus.tcl, balance_off_minus.tcl)
foreach name {plus minus} {
    test fault_cross_check_catches_balance_off_$name {
        set r [copy_check balance_off_$name nor cross_check]
        puts "  nor, balance reported 200 fs [expr {$name eq "plus" ? "high" : "low"}]: [dict get $r msg]"
        if {[dict get $r ok]} { return "the cross-check passed a balance point 20 resolutions off" }
    }
}
test fault_nor_pulldown_doubled_breaks_balance {
    set r [copy_check nor_xna2_doubled nor nominal_balance]
    puts "  nor with XNA2 doubled: [dict get $r msg]"
    if {[dict get $r ok]} { return "balance check passed a NOR with one pull-down doubled" }
}
test fault_swapped_outputs_break_resolve {
    set r [copy_check swap_outputs nand resolve]
    puts "  nand with Q/QN swapped: [dict get $r msg]"
    if {[dict get $r ok]} { return "resolve check passed a NAND with Q and QN swapped" }
}
done
