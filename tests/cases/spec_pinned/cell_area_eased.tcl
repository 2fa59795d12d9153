# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): cell_area eased from 40 to 40.01 um^2.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits cell_area limit 40.01}
key cell_area.limit
