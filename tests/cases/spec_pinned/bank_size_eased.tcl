# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): bank_size eased from 64 to 65 cells.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits bank_size limit 65}
key bank_size.limit
