# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It swaps the two output ports in the schematic's .subckt line (Q QN of a
# cell, OUT VALID of the bank); the layout is untouched. netgen pairs pins by
# name and passes it, so LVS must fail it on the port order alone (DRC stays
# clean). In simulation the cell's Q pin now carries QN: a positive skew
# makes Q = 0, so the resolve check of the cell must fail it.
# checks/faults.tcl edits a copy of the schematic.

set fault::swaps {{Q QN} {OUT VALID}}
