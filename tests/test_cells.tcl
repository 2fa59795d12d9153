# The three cells at tt/27 C:
# - each resolves to complementary rails within half a clock period for both
#   signs of a 10 ps skew, Q following the sign (R released first: Q = 1);
# - the mismatch-free balance skew of each symmetric cell is within 10 fs of 0;
# - both checks fail on planted faults (built in build/faults, never in cells/).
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
# the cross-check catches a balance point reported 20 resolutions off, either way
foreach {name shift} {plus 200e-15 minus -200e-15} {
    test fault_cross_check_catches_balance_off_$name {
        set r [dict get [cellcheck::cross_check $S nor {} $shift] nor]
        puts "  nor, balance moved by [expr {$shift * 1e15}] fs: [dict get $r msg]"
        if {[dict get $r ok]} { return "the cross-check passed a balance point 20 resolutions off" }
    }
}

# Planted faults: the checks above must catch them.
test fault_nor_pulldown_doubled_breaks_balance {
    set F [faults::resize $S nor XNA2 2]
    set r [dict get [cellcheck::nominal_balance $F nor] nor]
    puts "  nor with XNA2 doubled: [dict get $r msg]"
    if {[dict get $r ok]} { return "balance check passed a NOR with one pull-down doubled" }
}
test fault_swapped_outputs_break_resolve {
    set F [faults::swap_outputs $S nand]
    set r [dict get [cellcheck::resolve $F nand] nand]
    puts "  nand with Q/QN swapped: [dict get $r msg]"
    if {[dict get $r ok]} { return "resolve check passed a NAND with Q and QN swapped" }
}
done
