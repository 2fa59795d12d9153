# DELIBERATE TEST BUG -- a helper of the planted faults cut_spacing_under.tcl
# and cut_spacing_at.tcl, never part of the product. fault::island draws two
# mcon cuts $::fault::gap um apart (the left one fixed, the right one starting
# that far to its right) on an island of li1 and met1 at height y, clean but
# for the cuts' spacing; the cells and the bank draw it 1 um above themselves.

proc fault::island {y} {
    set x0 -0.265
    set x1 [expr {-0.095 + $::fault::gap}]
    L::rect li1 $x0 [expr {$y - 0.085}] [expr {$x1 + 0.17}] [expr {$y + 0.085}]
    L::rect mcon $x0 [expr {$y - 0.085}] -0.095 [expr {$y + 0.085}]
    L::rect mcon $x1 [expr {$y - 0.085}] [expr {$x1 + 0.17}] [expr {$y + 0.085}]
    L::rect metal1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.23}] [expr {$y + 0.115}]
}

proc fault::cell {S cell geo} { fault::island [expr {[dict get $geo ymax] + 1.0}] }

proc fault::bank {plan} { fault::island [expr {[dict get $plan info height] + 1.0}] }
