# A fixture list of misses (tests/test_runner.tcl): a test that passes, listed.
runner_fixture_pass {shows "nothing: it passes" why "planted: a passing test on the list must fail the run"}
