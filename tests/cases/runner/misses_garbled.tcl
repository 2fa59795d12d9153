# A fixture list of misses (tests/test_runner.tcl): planted, not a dict.
runner_fixture_listed {shows "unclosed
