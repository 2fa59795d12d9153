# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It opens a 1 um gap in the top edge of a cell's p-tap guard ring (the tap
# and its contacts erased): the structure gate's ring check must fail.
# checks/faults.tcl appends it to a copy of the drawing script; a test runs the
# copy's flow.

proc fault::cell {S cell geo} {
    L::box -0.5 [expr {[dict get $geo ymax] - 0.4}] 0.5 [dict get $geo ymax]
    magic::erase psubdiff
    magic::erase psubdiffcont
}
