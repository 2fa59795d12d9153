# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): bank_current at 150 uA: the limits never change, either way.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits bank_current limit 150}
key bank_current.limit
