"""The harness's own closing figures (tests/flow_tests.py main): every test's time longest first, the
wall and CPU line, then the closing line `N passed, N failed, S s` last, which the CI reader looks for."""
import os
import re
import subprocess
import sys

CLOSING = re.compile(r"^(\d+) passed, (\d+) failed, \d+ s$")
ROW = re.compile(r"^ +\d+\.\d s  (PASS|FAIL)  (test_\w+)$")


def inner(work, *args):
    """tests/flow_tests.py run again, in its own work folder."""
    return subprocess.run([sys.executable, os.path.join(H.ROOT, "tests", "flow_tests.py"), "--work", work,
                           "--jobs", "1", *args], capture_output=True, text=True, timeout=600)


def test_harness_times_table():
    """An inner harness run of one passing test: exit 0; its output ends with the table (header, the
    test's row, the wall/CPU line) and then the closing line `1 passed, 0 failed, S s`, which is the
    last; the same table is in WORK/times.txt. A run whose test fails (no etchphase at --bin): exit 1,
    its row says FAIL, closing line `0 passed, 1 failed`. A -k that names no test: exit 2, one line."""
    d = H.work("harness")
    good = inner(os.path.join(d, "good"), "--bin", H.A.bin, "-k", "test_setup_debian_packages")
    out = good.stdout.splitlines()
    assert good.returncode == 0 and len(out) >= 5, good.stdout[-800:] + good.stderr[-400:]
    assert CLOSING.match(out[-1]) and CLOSING.match(out[-1]).groups() == ("1", "0"), out[-1]
    assert out[-4].startswith("== test times, longest first (1 tests") and \
        ROW.match(out[-3]).groups() == ("PASS", "test_setup_debian_packages") and \
        re.match(r"^wall \d+ s; CPU \d+\.\d min \(harness \d+\.\d s, its children \d+\.\d s\)$", out[-2]), out[-4:]
    with open(os.path.join(d, "good", "times.txt")) as f:
        assert f.read().splitlines() == out[-4:-1], "WORK/times.txt is not the printed table"
    bad = inner(os.path.join(d, "bad"), "--bin", os.path.join(d, "no-etchphase"), "-k", "test_gds_is_deterministic")
    out = bad.stdout.splitlines()
    assert bad.returncode == 1 and CLOSING.match(out[-1]).groups() == ("0", "1"), bad.stdout[-800:]
    assert ROW.match(out[-3]).groups() == ("FAIL", "test_gds_is_deterministic"), out[-4:]
    none = inner(os.path.join(d, "none"), "--bin", H.A.bin, "-k", "no_test_is_named_so")
    lines = none.stderr.strip().splitlines()
    assert none.returncode == 2 and len(lines) == 1 and "no_test_is_named_so" in lines[0] and none.stdout == "", \
        none.stderr
    return "table before the closing line, which is last; a failed test: FAIL row, exit 1; -k of nothing: exit 2"


TESTS = [test_harness_times_table]
