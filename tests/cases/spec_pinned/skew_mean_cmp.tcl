# A spec that is not the specification: the real spec/rastab.tcl with one edit
# (the script 'edit', on the dict d): skew_mean judged on its signed value (a large negative skew passes).
# It loads (the loader checks form, not values); the pinned table of
# tests/test_spec_gate.tcl must refuse it, naming 'key'.
edit {dict set d limits skew_mean cmp le}
key skew_mean.cmp
