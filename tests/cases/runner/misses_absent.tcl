# A fixture list of misses (tests/test_runner.tcl): a name no test file reports.
runner_fixture_listed {shows "the fixture returns a planted message" why "a fixture of the runner's test; it fails by design"}
runner_fixture_nowhere {shows "-" why "planted: a listed test that does not run must fail the run"}
