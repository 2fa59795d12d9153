# A fixture of tests/test_runner.tcl (run by tests/run.tcl there, never by make test's own run):
# one test that fails (planted: it returns a message), listed nowhere.
source [file join [file dirname [info script]] .. .. testlib.tcl]
test runner_fixture_unlisted { return "planted failure of a fixture" }
done
