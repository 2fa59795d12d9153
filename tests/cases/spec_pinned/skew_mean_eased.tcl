# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): the added row skew_mean eased from 0.57 to 0.575 Sigma.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits skew_mean limit 0.575}
key skew_mean.limit
