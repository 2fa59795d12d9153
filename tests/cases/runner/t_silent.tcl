# A fixture of tests/test_runner.tcl (run by tests/run.tcl there, never by make test's own run):
# a test file that reports no test at all (planted).
puts "nothing to report"
exit 0
