# tests/checks

Test modules collected by tests/flow_tests.py. Each `*.py` here defines test functions
(`def test_x(): ... return "one-line summary"`, an AssertionError on failure) and lists them in
`TESTS`; the module's global `H` is the harness (H.A the arguments, H.etch, H.work, H.extract,
H.char, H.dc_physical, H.run_cpu (a run and its CPU seconds, for reporting only), H.kit, H.ROOT), set
before the module runs. Long tests first in TESTS.
H.CALLS holds the user's calls exactly as the brief writes them; H.call(name, folder) runs one so,
with that folder as the working directory (calls.py, chip.py and two tests of flow_tests.py do).

Helpers beside the harness, imported explicitly by the modules that use them: tests/budget.py
(instruction counts under callgrind and their limits: no verdict depends on a time) and
tests/benchscan.py (the scan of the benches for their ngspice threads and seeds).
