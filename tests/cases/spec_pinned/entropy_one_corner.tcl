# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): entropy judged at tt/27 C only, not at every corner.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits entropy where corners {{tt 27}}}
key entropy.where
