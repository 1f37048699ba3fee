# tests/checks

Test modules collected by tests/flow_tests.py. Each `*.py` here defines test functions
(`def test_x(): ... return "one-line summary"`, an AssertionError on failure) and lists them in
`TESTS`; the module's global `H` is the harness (H.A the arguments, H.etch, H.work, H.extract,
H.char, H.dc_physical, H.run_cpu (a run and its CPU seconds), H.kit, H.ROOT), set before the module
runs. Long tests first in TESTS.
