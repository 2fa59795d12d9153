# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): bank_current's text stating another limit.
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits bank_current text "400 uA"}
key bank_current.text
