# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): leakage judged at ff/125 C instead of tt/27 C.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits leakage where corners {{ff 125}}}
key leakage.where
