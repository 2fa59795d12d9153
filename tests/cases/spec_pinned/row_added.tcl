# A spec that keeps the specification: the real spec/rastab.tcl with one row
# added (rows may be added, never loosened). The pinned table of
# tests/test_spec_gate.tcl must accept it (key empty: no refusal).
edit {dict set d limits clock_jitter {quantity "added row of a test" cmp le limit 5e-12 unit s text "(added row)" where {views {schematic} corners all} reason "a test's added row"}}
key {}
