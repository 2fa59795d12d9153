# A fixture of tests/test_runner.tcl (run by tests/run.tcl there, never by make test's own run):
# one test that prints SKIP (planted: a skip is never a pass).
puts "SKIP runner_fixture_skipped: planted skip of a fixture"
exit 0
