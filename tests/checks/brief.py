"""The user's brief item by item (docs/brief.md, issue 20): every call, cell, template rule, view,
proof, CI check and planted fault has a test that CI runs or a row of reports/unmet.csv, and every
unmet row is an item of the brief (flow/release/brief.py). Planted tables: tests/cases/brief/."""
import csv
import os
import subprocess
import sys

BRIEF = os.path.join("flow", "release", "brief.py")
CASES = os.path.join("tests", "cases", "brief")


def _brief(*args):
    return subprocess.run([sys.executable, os.path.join(H.ROOT, BRIEF), *args], cwd=H.ROOT,
                          capture_output=True, text=True)


def _cells():
    return [l.split()[0] for l in H.etch("cell", "--list", check=True).stdout.splitlines() if l.strip()]


def test_brief_table():
    """docs/brief.md against the tests CI runs, reports/unmet.csv and `etchphase cell --list`:
    no finding. Planted (each must fail as said): a row with neither a test nor an unmet row, a
    test CI does not run, an unmet key reports/unmet.csv lacks (exit 1, naming the row); a row that
    lost a cell (exit 2, one line); a cell row for a cell not built and not listed as missing; the
    real brief with a cell the library has and the brief lacks; the real brief with an unmet row it
    does not name."""
    cells = _cells()
    good = _brief("--cells", ",".join(cells))
    assert good.returncode == 0, good.stdout[-2000:] + good.stderr[-500:]
    summary = good.stdout.strip().splitlines()[-1]
    empty = os.path.join(H.ROOT, "tests", "cases", "unmet_empty.csv")
    caught = []
    for case, needle in (("neither.md", "call-bare"), ("ghost_test.md", "test_no_such_test"),
                         ("ghost_unmet.md", "no-such-row"), ("cell_not_built.md", "cell:pfal_nand9_x1")):
        p = _brief("--brief", os.path.join(H.ROOT, CASES, case), "--unmet", empty, "--cells", ",".join(cells))
        found = [l for l in p.stdout.splitlines() if l.startswith("brief: ") and "finding" not in l]
        assert p.returncode == 1 and len(found) >= 1 and all(needle in l or "has no row" in l for l in found) \
            and any(needle in l for l in found), f"{case}: exit {p.returncode}: {p.stdout[-800:]}{p.stderr[-300:]}"
        caught.append(case)
    bad = _brief("--brief", os.path.join(H.ROOT, CASES, "malformed.md"), "--unmet", empty)
    lines = [l for l in bad.stderr.splitlines() if l.strip()]
    assert bad.returncode == 2 and len(lines) == 1 and "malformed.md" in lines[0] and "Traceback" not in bad.stderr, \
        f"malformed table: exit {bad.returncode}: {bad.stderr[-500:]}"
    # the real brief, against a library with one more cell, and against an unmet list with one more row
    more = _brief("--cells", ",".join(cells + ["pfal_nand9_x1"]))
    assert more.returncode == 1 and "cell pfal_nand9_x1 of the library has no row" in more.stdout, more.stdout[-600:]
    d = H.work("brief")
    extra = os.path.join(d, "unmet.csv")
    with open(os.path.join(H.ROOT, "reports", "unmet.csv"), newline="") as f:
        rows = list(csv.reader(f))
    rows.append(["not-in-brief", "A figure of no item", "1", "2", "reports/x.md", "20"])
    with open(extra, "w", newline="") as f:
        csv.writer(f, lineterminator="\n").writerows(rows)
    un = _brief("--unmet", extra, "--cells", ",".join(cells))
    assert un.returncode == 1 and "unmet row not-in-brief is named by no row of the brief" in un.stdout, un.stdout[-600:]
    return f"{summary.replace('brief: ', '')}; planted: {', '.join(caught)}, malformed.md, a cell missing, an unmet row unnamed"


TESTS = [test_brief_table]
