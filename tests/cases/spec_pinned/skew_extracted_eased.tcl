# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): the added row skew_extracted eased from 0.81 to 0.815 Sigma.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits skew_extracted limit 0.815}
key skew_extracted.limit
