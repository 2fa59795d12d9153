# A fixture of tests/test_runner.tcl (run by tests/run.tcl there, never by make test's own run):
# a test file that stops with an error after one passing test (planted).
source [file join [file dirname [info script]] .. .. testlib.tcl]
test runner_fixture_before_crash {}
error "planted crash of a fixture"
