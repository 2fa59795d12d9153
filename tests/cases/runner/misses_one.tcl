# A fixture list of misses (tests/test_runner.tcl): the failing fixture test.
runner_fixture_listed {shows "the fixture returns a planted message" why "a fixture of the runner's test; it fails by design"}
