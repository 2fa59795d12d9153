# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It draws two mcon cuts 0.185 um apart, one 5 nm grid step under the 0.19 um
# rule (mcon.2, KLayout ct.2), on an island of li1 and met1 1 um above the
# design (above a cell's guard ring, above the bank's top edge), clean
# otherwise: the DRC gate must fail in Magic on the drawing and on the GDS read
# back, and in KLayout.
# The island is cut_spacing_common.tcl's. checks/faults.tcl appends it to a
# copy of the drawing script; a test runs the copy's flow.

set ::fault::gap 0.185
source [file join $::fault::dir cut_spacing_common.tcl]
