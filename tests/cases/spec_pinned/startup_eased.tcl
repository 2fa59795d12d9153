# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): startup eased from 4 to 5 cycles.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits startup limit 5}
key startup.limit
