# A fixture list of misses (tests/test_runner.tcl): a test that is skipped, listed.
runner_fixture_skipped {shows "-" why "planted: a skipped test on the list must fail the run"}
