# DELIBERATE TEST BUG -- a planted fault for rastab's sign-off gates, never part of the product.
# It swaps both the drive ports and the output ports in the schematic's
# .subckt line (S R and Q QN of a latch, INA INB and Q QN of the StrongARM, CLK
# EN and OUT VALID of the bank); the layout is untouched. netgen pairs pins by
# name and passes it, so LVS must fail it on the port order alone (DRC stays
# clean). checks/faults.tcl edits a copy of the schematic.

set fault::swaps {{S R} {INA INB} {CLK EN} {Q QN} {OUT VALID}}
