# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): entropy eased from 0.99 to 0.989 bit.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits entropy limit 0.989}
key entropy.limit
