# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): the startup row removed.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict unset d limits startup}
key startup
