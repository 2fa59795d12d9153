# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): leakage eased from 50 to 50.1 nA.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits leakage limit 50.1}
key leakage.limit
