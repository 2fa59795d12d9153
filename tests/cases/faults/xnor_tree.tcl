# DELIBERATE TEST BUG -- a planted fault for rastab's XOR bank check, never part of the product.
# It builds the transistor-level tree of the XOR check (bench/xor_check.tcl)
# of sky130_fd_sc_hd__xnor2_1 in place of sky130_fd_sc_hd__xor2_1 (the same
# pin order): both trees' outputs come out inverted, the two-input one
# XNOR(q0, q1) and the four-input one XNOR(XNOR(q0, q1), XNOR(q2, q3)). The
# check must fail each bank: the tree differs from the XOR of the recorded
# cell outcomes in every cycle, and its P(X = 1) from the piling-up lemma.
# checks/faults.tcl edits the copy of bench/xor_check.tcl; a test runs the
# copy's XOR bench and check.

set fault::edit {bench/xor_check.tcl {(XG01 [^\n]*)xor2_1([^\n]*\n[^\n]*XG23 [^\n]*)xor2_1([^\n]*\n[^\n]*XG03 [^\n]*)xor2_1} {\1xnor2_1\2xnor2_1\3xnor2_1}}
