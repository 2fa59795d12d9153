# A fixture list of misses (tests/test_runner.tcl): planted, an entry without its reason.
runner_fixture_listed {shows "the fixture returns a planted message"}
