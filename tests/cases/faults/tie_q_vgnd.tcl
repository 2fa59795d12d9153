# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It ties the right half's output (Q of the NOR latch, QN of the NAND latch and
# the StrongARM) to VGND with a met1 strap from its riser (x riser_x of the
# drawing's geometry) down to the VGND rail, drawn like the cell's own rail straps (DRC-clean). LVS must fail, and
# no step of the flow may stop without a verdict (Magic's R+C extraction has
# stopped on this layout). checks/faults.tcl appends it to a copy of the
# drawing script; a test runs the copy's flow.

proc fault::cell {S cell geo} {
    set x [dict get $geo riser_x]
    L::vwire metal1 $x 0 [dict get $geo yn] 0.23
}
