# tests/checks

Test modules collected by tests/flow_tests.py. Each `*.py` here defines test functions
(`def test_x(): ... return "one-line summary"`, an AssertionError on failure) and lists them in
`TESTS`; the module's global `H` is the harness (H.A the arguments, H.etch, H.work, H.extract,
H.char, H.dc_physical, H.run_cpu (a run and its CPU seconds, for reporting only), H.kit, H.ROOT), set
before the module runs. Long tests first in TESTS.

Helpers beside the harness, imported explicitly by the modules that use them: tests/budget.py
(instruction counts under callgrind and their limits: no verdict depends on a time) and
tests/benchscan.py (the scan of the benches for their ngspice threads and seeds).
