"""The unmet-figures list (reports/unmet.csv -> reports/unmet.md) and `make release`'s refusal."""
import os
import subprocess
import sys

UNMET = ["python3", "flow/release/unmet.py"]


def run(*args, cwd=None):
    return subprocess.run(list(args), cwd=cwd or H.ROOT, capture_output=True, text=True)


def test_unmet_list():
    """reports/unmet.md is the committed table's view; a malformed table exits 2 with one line; the
    release refuses while the list holds a row and passes that gate on an empty table."""
    d = H.work("unmet")
    md = os.path.join(d, "unmet.md")
    p = run(*UNMET, "--md", md)
    assert p.returncode == 0 and p.stdout.startswith("== unmet figures:"), p.stdout + p.stderr
    with open(md) as f, open(os.path.join(H.ROOT, "reports", "unmet.md")) as g:
        assert f.read() == g.read(), "reports/unmet.md differs from reports/unmet.csv: run make unmet and commit"
    n = int(p.stdout.split(":")[1].split()[0])
    bad = run(*UNMET, "--table", os.path.join(H.ROOT, "tests", "cases", "unmet_malformed.csv"))
    lines = bad.stderr.strip().splitlines()
    assert bad.returncode == 2 and len(lines) == 1 and "unmet_malformed.csv:2" in lines[0], bad.stderr
    full = run(*UNMET, "--empty")
    empty = run(*UNMET, "--empty", "--table", os.path.join(H.ROOT, "tests", "cases", "unmet_empty.csv"))
    assert (full.returncode == 1) == (n > 0) and empty.returncode == 0, (full.stderr, empty.stderr)
    rel = run("flow/release/release.sh", "0.0.1")
    if n:
        assert rel.returncode == 1 and "unmet-figures list is not empty" in rel.stderr, rel.stderr
    badv = run("flow/release/release.sh", "v1")
    assert badv.returncode == 2, badv.stderr
    return f"{n} unmet figure(s); malformed table rejected; release refused"


TESTS = [test_unmet_list]
