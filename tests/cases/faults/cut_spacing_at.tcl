# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It draws two mcon cuts 0.19 um apart, exactly the rule (mcon.2, KLayout ct.2),
# on an island of li1 and met1 1 um above the design (above a cell's guard
# ring, above the bank's top edge): the control beside cut_spacing_under.tcl.
# It breaks no DRC rule, so the DRC gate must pass; on a cell the guard-ring
# check sees the island outside the ring.
# The island is cut_spacing_common.tcl's. checks/faults.tcl appends it to a
# copy of the drawing script; a test runs the copy's flow.

set ::fault::gap 0.19
source [file join $::fault::dir cut_spacing_common.tcl]
