#!/usr/bin/env python3
"""The unmet-figures list: every figure the project set itself or was asked for and has not met.

One table, reports/unmet.csv (key, figure, target, measured, report, issue), kept by hand: a row
goes when the figure is met (with the report that shows it), and a figure found unmet gets a row.
The key (lower-case words joined by '-', unique) is how docs/brief.md names the row
(flow/release/brief.py: every item of the user's brief is shown by a test or names its unmet row).

  unmet.py            print the list (CI prints it at the end of every run; it never fails on it)
  unmet.py --md F     also write the Markdown view (reports/unmet.md)
  unmet.py --empty    exit 1 while the list holds a row (make release refuses then)
  unmet.py --ci-wall SECONDS   CI's measured wall time (.ci/run): above 3600 s the printed list holds a
                      row "CI wall time" with the figure (the table is not changed; CI's verdict neither)
Exit 2 with one line on a malformed table or a malformed --ci-wall.
"""
import argparse
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COLS = ["key", "figure", "target", "measured", "report", "issue"]
KEY = re.compile(r"^[a-z0-9]+(-[a-z0-9]+)*$")
CI_WALL_LIMIT_S = 3600  # issue 20: CI on a clean clone in at most 60 minutes


def ci_wall(text):
    """--ci-wall: seconds, a finite number >= 0."""
    try:
        s = float(text)
    except ValueError:
        s = float("nan")
    if not (0 <= s < float("inf")):
        raise argparse.ArgumentTypeError(f"'{text}' is no wall time in seconds")
    return s


def ci_wall_row(secs):
    """The row CI's own wall time adds to the printed list when it is over the limit, else None."""
    if secs <= CI_WALL_LIMIT_S:
        return None
    return {"key": "ci-wall-time", "figure": "CI wall time", "target": f"<= {CI_WALL_LIMIT_S // 60} min on a clean clone",
            "measured": f"{secs:.1f} s ({secs / 60:.2f} min)", "report": "build/ci/times.txt", "issue": "20"}


def load(path):
    with open(path, newline="") as f:
        r = csv.reader(f)
        head = next(r, None)
        if head != COLS:
            raise ValueError(f"{path}: header must be {','.join(COLS)}, is {head}")
        rows = []
        for n, row in enumerate(r, 2):
            if not any(c.strip() for c in row):
                continue
            if len(row) != len(COLS) or not all(c.strip() for c in row):
                raise ValueError(f"{path}:{n}: a row needs {len(COLS)} non-empty fields, has {row}")
            r = dict(zip(COLS, row))
            if not KEY.match(r["key"]):
                raise ValueError(f"{path}:{n}: key {r['key']!r} is not lower-case words joined by '-'")
            if any(x["key"] == r["key"] for x in rows):
                raise ValueError(f"{path}:{n}: key {r['key']!r} is used twice")
            rows.append(r)
    return rows


def markdown(rows):
    out = ["# Unmet figures", "",
           "Generated from reports/unmet.csv by flow/release/unmet.py (do not edit here). Every figure the",
           "project set itself or was asked for and has not met; CI prints this list at the end of every run,",
           "and `make release` refuses while it holds a row.", "",
           f"{len(rows)} unmet figure(s).", "",
           "| key | figure | target | measured | report | issue |", "|---|---|---|---|---|---|"]
    out += [f"| {r['key']} | {r['figure']} | {r['target']} | {r['measured']} | {r['report']} | #{r['issue']} |"
            for r in rows]
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.error = lambda msg: sys.exit(print(f"unmet.py: error: {msg}", file=sys.stderr) or 2)  # one line, exit 2
    ap.add_argument("--table", default=os.path.join(ROOT, "reports", "unmet.csv"))
    ap.add_argument("--md")
    ap.add_argument("--empty", action="store_true")
    ap.add_argument("--ci-wall", type=ci_wall, metavar="SECONDS")
    a = ap.parse_args()
    try:
        rows = load(a.table)
    except (OSError, ValueError) as e:
        print(f"unmet.py: error: {e}", file=sys.stderr)
        return 2
    if a.md:
        tmp = a.md + ".tmp"
        with open(tmp, "w") as f:
            f.write(markdown(rows))
        os.replace(tmp, a.md)
    if a.empty:
        if rows:
            print(f"unmet.py: {len(rows)} unmet figure(s) in {os.path.relpath(a.table)}: no release", file=sys.stderr)
            return 1
        return 0
    if a.ci_wall is not None and ci_wall_row(a.ci_wall):
        rows = rows + [ci_wall_row(a.ci_wall)]
    try:
        print(f"== unmet figures: {len(rows)} (reports/unmet.csv)")
        for r in rows:
            print(f"  - [{r['key']}] {r['figure']}: target {r['target']}; measured {r['measured']} [{r['report']}, issue {r['issue']}]")
        sys.stdout.flush()
    except BrokenPipeError:  # `unmet.py | head`: the reader has what it wanted
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
    return 0


if __name__ == "__main__":
    sys.exit(main())
