"""The tool's speed claims as instruction budgets (issue 20: limits by count, never by seconds).

`etchphase cell <one cell>` "well under a second" and `etchphase cell --all` "under 2 seconds",
each counted under callgrind (tests/budget.py: a claim of S seconds is S x budget.IPS
instructions; "well under a second" is taken as a tenth of one). The chain's linearity is
tests/checks/cli.py's test_cli_chain_scale, with the same limit functions. test_budget_limits
plants counts just past each limit.
"""
import json
import math
import os
import sys

import budget  # tests/, the harness's own folder (sys.path[0] of tests/flow_tests.py)


def test_cell_all_budget():
    """`etchphase cell --all` writes every cell's views and cells.json, a progress line per cell
    and a total, within budget.CELL_ALL instructions (2 s at budget.IPS)."""
    d = H.work("all")
    n, p = budget.instructions([H.A.bin, "cell", "--all", "--out", d], H.work("all_logs"))
    assert p.returncode == 0, f"etchphase cell --all exited {p.returncode}: {p.stderr[-600:]}"
    with open(os.path.join(d, "cells.json")) as f:
        names = [c["name"] for c in json.load(f)["cells"]]
    for c in names:
        for ext in ("gds", "cdl", "lef"):
            assert os.path.getsize(os.path.join(d, f"{c}.{ext}")) > 0, f"{c}.{ext}"
    assert len(p.stdout.splitlines()) == len(names) + 1, "a progress line per cell and a total"
    return f"{len(names)} cells: " + budget.check_budget("etchphase cell --all", n, budget.CELL_ALL)


def test_cell_views_budget():
    """`etchphase cell pfal_buf_x1 --out DIR` writes GDS, CDL (the hand-written one) and LEF
    within budget.CELL_ONE instructions (a tenth of a second at budget.IPS)."""
    d = H.work("views")
    n, p = budget.instructions([H.A.bin, "cell", "pfal_buf_x1", "--out", d], H.work("views_logs"))
    assert p.returncode == 0, f"etchphase cell pfal_buf_x1 exited {p.returncode}: {p.stderr[-600:]}"
    for ext in ("gds", "cdl", "lef"):
        f = os.path.join(d, f"pfal_buf_x1.{ext}")
        assert os.path.getsize(f) > 0, f"{f} missing or empty"
    with open(os.path.join(H.ROOT, "cdl", "pfal_buf_x1.cdl")) as f, open(os.path.join(d, "pfal_buf_x1.cdl")) as g:
        assert g.read() == f.read(), "CDL view is not the hand-written CDL"
    return budget.check_budget("etchphase cell pfal_buf_x1", n, budget.CELL_ONE)


def _fails(fn, *args):
    try:
        fn(*args)
    except AssertionError:
        return True
    return False


def test_budget_limits():
    """Planted counts just past each limit: every budget (one cell, all cells, the chain's
    65536 stages) passes at its limit and fails one instruction over it; the growth check passes
    at its bounds (16x the items: 12.8 and 20) and fails just outside each (the next float), and
    fails the old chain's N^1.65 growth (16^1.65 ~ 97x) and a count that missed the work (1x)."""
    limits = {"cell pfal_buf_x1": budget.CELL_ONE, "cell --all": budget.CELL_ALL,
              f"chain {budget.CHAIN_STAGES}": budget.CHAIN_ALL}
    for what, lim in limits.items():
        budget.check_budget(what, lim, lim)
        assert _fails(budget.check_budget, what, lim + 1, lim), f"{what}: one instruction over {lim:,} passed"
    k = 16
    lo, hi = k / budget.SLACK, k * budget.SLACK
    for ok in (k, lo, hi):
        budget.check_growth("planted", ok, k)
    bad = {"just above": math.nextafter(hi, math.inf), "just below": math.nextafter(lo, 0.0),
           "N^1.65": k ** 1.65, "work missed": 1.0}
    for what, r in bad.items():
        assert _fails(budget.check_growth, "planted", r, k), f"growth {r!r} ({what}) passed"
    return (f"budgets {', '.join(f'{w} {v:.1e}' for w, v in limits.items())}: limit passes, +1 fails; "
            f"growth {lo:g}..{hi:g} for {k:g}x: {len(bad)} planted ratios fail")


TESTS = [test_cell_all_budget, test_cell_views_budget, test_budget_limits]
