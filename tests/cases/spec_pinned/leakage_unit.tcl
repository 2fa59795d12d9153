# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): leakage in uA (50 uA, a thousand times the limit).
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits leakage unit uA}
key leakage.unit
