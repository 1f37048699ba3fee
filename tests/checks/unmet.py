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


def test_unmet_ci_wall():
    """CI's own wall time (.ci/run passes it): --ci-wall 3601 adds the row "CI wall time" to the printed
    list (one more figure, with the measured seconds), 3600 and 3599 do not (the list as without
    --ci-wall); a malformed value (a word, negative, nan, inf, empty) exits 2 with one line."""
    plain = run(*UNMET)
    assert plain.returncode == 0, plain.stderr
    n = int(plain.stdout.split(":")[1].split()[0])
    row = "  - [ci-wall-time] CI wall time: target <= 60 min on a clean clone; measured 3601.0 s (60.02 min) [build/ci/times.txt, issue 20]"
    over = run(*UNMET, "--ci-wall", "3601")
    lines = over.stdout.splitlines()
    assert over.returncode == 0 and lines[-1] == row and lines[0] == f"== unmet figures: {n + 1} (reports/unmet.csv)" \
        and lines[1:-1] == plain.stdout.splitlines()[1:], over.stdout[-600:] + over.stderr
    for s in ("3600", "3599"):
        under = run(*UNMET, "--ci-wall", s)
        assert under.returncode == 0 and under.stdout == plain.stdout, f"--ci-wall {s}: {under.stdout[-300:]}"
    for s in ("fast", "-1", "nan", "inf", ""):
        bad = run(*UNMET, "--ci-wall", s)
        lines = bad.stderr.strip().splitlines()
        assert bad.returncode == 2 and len(lines) == 1 and "--ci-wall" in lines[0] and bad.stdout == "", \
            f"--ci-wall {s!r}: exit {bad.returncode}, {bad.stderr!r}"
    return f"3601 s: the row (list of {n + 1}); 3600, 3599 s: the list of {n}; 5 malformed values exit 2"


TESTS = [test_unmet_list, test_unmet_ci_wall]
