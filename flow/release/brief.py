#!/usr/bin/env python3
"""The user's brief against the project: docs/brief.md holds every call, cell, template rule, view,
proof, CI check and planted fault of the brief, one row each, with the tests that show it and/or the
keys of reports/unmet.csv rows that say what is missing. This checks the table:

- every row names at least one test or one unmet row (a row with neither fails);
- every test it names is one that CI runs: a function listed in a TESTS list of tests/flow_tests.py
  or tests/checks/*.py, or `cargo:NAME` for a #[test] function under src/ or tests/;
- every unmet key it names is a row of reports/unmet.csv, and every unmet row is named by some row
  of the brief (the two lists describe the same gap);
- with --cells: every cell of the library has its row `cell:NAME`, and a `cell:` row for a cell
  the library does not have names an unmet row (a cell of the brief not built yet).

  brief.py [--brief docs/brief.md] [--unmet reports/unmet.csv] [--cells a,b,c]
Exit 0 when the table holds, 1 with one line per finding, 2 with one line on a malformed table.
"""
import argparse
import ast
import glob
import os
import re
import sys

import unmet  # beside this script (its folder is sys.path[0]): reports/unmet.csv's reader

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

HEAD = ["id", "kind", "item", "source", "shown by", "unmet"]
KINDS = ("call", "cell", "template", "view", "proof", "ci", "fault")
ID = re.compile(r"^[a-z0-9]+([:_.-][a-z0-9]+)*$")


def cells_of(line):
    """The cells of one Markdown table line `| a | b |` (`\\|`, or a `|` inside backticks, is text)."""
    out, cur, code = [], "", False
    for ch in line.strip()[1:]:
        if ch == "`":
            code = not code
        if ch == "|" and not code and not cur.endswith("\\"):
            out.append(cur.strip())
            cur = ""
        else:
            cur += ch
    return out


def load(path):
    """-> rows [{id, kind, item, source, tests: [..], unmet: [..], line}] of every table whose
    header is HEAD. ValueError on a malformed table."""
    rows, in_table = [], False
    with open(path) as f:
        lines = f.read().splitlines()
    for n, line in enumerate(lines, 1):
        if not line.startswith("|"):
            in_table = False
            continue
        c = cells_of(line)
        if c == HEAD:
            in_table = True
            continue
        if not in_table or set(line.replace("|", "").strip()) <= set("-: "):
            continue
        if len(c) != len(HEAD):
            raise ValueError(f"{path}:{n}: a row needs {len(HEAD)} cells, has {len(c)}")
        r = dict(zip(HEAD, c))
        if not ID.match(r["id"]):
            raise ValueError(f"{path}:{n}: id {r['id']!r} is not lower-case words")
        if r["kind"] not in KINDS:
            raise ValueError(f"{path}:{n}: kind {r['kind']!r} is none of {', '.join(KINDS)}")
        if not r["item"]:
            raise ValueError(f"{path}:{n}: {r['id']}: the item is empty")
        if any(x["id"] == r["id"] for x in rows):
            raise ValueError(f"{path}:{n}: id {r['id']!r} is used twice")
        words = lambda s: [w for w in re.split(r"[\s,]+", s.replace("`", "")) if w]  # noqa: E731
        rows.append({"id": r["id"], "kind": r["kind"], "item": r["item"], "source": r["source"],
                     "tests": words(r["shown by"]), "unmet": words(r["unmet"]), "line": n})
    if not rows:
        raise ValueError(f"{path}: no table with the header | {' | '.join(HEAD)} |")
    return rows


def ci_tests(root=ROOT):
    """Names of the tests CI runs: functions listed in TESTS of tests/flow_tests.py and
    tests/checks/*.py, and cargo:NAME for every #[test] function under src/ and tests/."""
    names = set()
    for path in [os.path.join(root, "tests", "flow_tests.py")] + sorted(glob.glob(os.path.join(root, "tests", "checks", "*.py"))):
        with open(path) as f:
            tree = ast.parse(f.read(), path)
        for node in tree.body:
            if isinstance(node, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "TESTS" for t in node.targets) \
                    and isinstance(node.value, (ast.List, ast.Tuple)):
                names |= {e.id for e in node.value.elts if isinstance(e, ast.Name)}
    rs = glob.glob(os.path.join(root, "src", "**", "*.rs"), recursive=True) + glob.glob(os.path.join(root, "tests", "*.rs"))
    for path in rs:
        with open(path) as f:
            for m in re.finditer(r"#\[test\]\s*(?:#\[[^\]]*\]\s*)*fn\s+(\w+)", f.read()):
                names.add("cargo:" + m.group(1))
    return names


def check(rows, unmet_keys, tests, cells=None):
    """-> list of findings (empty when the brief holds)."""
    bad = []
    for r in rows:
        if not r["tests"] and not r["unmet"]:
            bad.append(f"{r['id']} (line {r['line']}): neither a test that shows it nor an unmet row")
        for t in r["tests"]:
            if t not in tests:
                bad.append(f"{r['id']} (line {r['line']}): test {t} is not run by CI (no such test in a TESTS list or cargo #[test])")
        for k in r["unmet"]:
            if k not in unmet_keys:
                bad.append(f"{r['id']} (line {r['line']}): unmet row {k} is not in reports/unmet.csv")
    named = {k for r in rows for k in r["unmet"]}
    for k in unmet_keys:
        if k not in named:
            bad.append(f"unmet row {k} is named by no row of the brief")
    if cells is not None:
        have = {r["id"][5:]: r for r in rows if r["kind"] == "cell" and r["id"].startswith("cell:")}
        for c in cells:
            if c not in have:
                bad.append(f"cell {c} of the library has no row cell:{c}")
        for c, r in sorted(have.items()):
            if c not in cells and not r["unmet"]:
                bad.append(f"cell:{c} (line {r['line']}): not a cell of the library, and no unmet row says it is missing")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--brief", default=os.path.join(ROOT, "docs", "brief.md"))
    ap.add_argument("--unmet", default=os.path.join(ROOT, "reports", "unmet.csv"))
    ap.add_argument("--cells", help="the library's cells, comma-separated (etchphase cell --list)")
    a = ap.parse_args()
    try:
        rows = load(a.brief)
        keys = [r["key"] for r in unmet.load(a.unmet)]
    except (OSError, ValueError) as e:
        print(f"brief.py: error: {e}", file=sys.stderr)
        return 2
    cells = [c for c in a.cells.split(",") if c] if a.cells is not None else None
    bad = check(rows, set(keys), ci_tests(), cells)
    for b in bad:
        print(f"brief: {b}")
    kinds = ", ".join(f"{sum(r['kind'] == k for r in rows)} {k}" for k in KINDS)
    shown = sum(1 for r in rows if r["tests"] and not r["unmet"])
    part = sum(1 for r in rows if r["tests"] and r["unmet"])
    only = sum(1 for r in rows if r["unmet"] and not r["tests"])
    print(f"brief: {len(rows)} rows ({kinds}): {shown} shown by tests, {part} shown in part with an unmet row, "
          f"{only} unmet only; {len(keys)} unmet rows; {len(bad)} finding(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
