#!/usr/bin/env python3
"""Run the kit's own checkers (run_drc.py, run_lvs.py) and read their verdicts.

Run with $PYTHON_EXE (it has the klayout module the kit's scripts need).

  kit.py drc --gds F --top T --run-dir D [--mp N]  exit 0 clean, 1 violations, 3 the checker failed
  kit.py lvs --gds F --cdl C --top T --run-dir D   exit 0 match, 1 mismatch, 3 the checker failed
  (exit 2: bad input)

DRC: all rules (no rule disabled), --no_density (density rules always fail on a lone cell).
The verdict is the sum of <multiplicity> over the lyrdb's items, never the list of categories.

A DRC run is only believed when every sub-run of run_drc.py finished. run_drc.py runs its rule
decks as separate `klayout -b -r DECK` sub-runs, each writing <stem>_<top>_<name>.lyrdb and
<stem>_<top>_<name>.log in the run folder:
  - without --mp (one worker): "main" (ihp-sg13g2.drc with every table) and "sg13g2_maximal"
    (rule_decks/sg13g2_maximal.drc, the ~270 "extra" rules such as Cnt.g, Gat.c, NW.a);
  - with --mp N > 1: "sg13g2_maximal" and one sub-run per table file under
    rule_decks/{feol,beol,forbidden,geometry,pin}/ (name: the file stem without its "5_14_" prefix).
With more than one report, run_drc.py merges them into <stem>_<top>_full.lyrdb and deletes the parts
it merged. On a failed sub-run it does NOT fail cleanly: with one worker the CalledProcessError ends it
with a traceback (exit 1, the other part left unmerged); with --mp it logs "<name> generated an
exception", merges what is left and exits 0 when that is clean. So this driver checks, and reports a
checker error (KitError; verdict "error", exit 3) on any of:
  - an exit code other than 0 (clean) or 1 (violations found and reported), or one that disagrees
    with the counted violations;
  - an error line in run_drc.py's output: a traceback, "generated an exception", an ERROR log line
    other than the violation summary, a KLayout "ERROR:" line;
  - a sub-run whose KLayout log is missing or has no "completed in" line;
  - a sub-run whose report is missing: its part left unmerged, no merged report, or (merged) none of
    the rule names only its deck outputs among the merged report's categories (KLayout lists every
    rule a deck ran as a category, violations or not);
  - an unparsable report.
LVS: run_lvs.py exits 0 even on a mismatch; the verdict is the log's match line. A nonzero exit or a
log with neither line is the verdict "error".
Each run prints one line: name, verdict, counts per rule, seconds.
"""
import argparse
import collections
import glob
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location and the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
KIT = pdk.KIT
TECH = os.path.join(KIT, "libs.tech", "klayout", "tech")
DRC_DIR = os.path.join(TECH, "drc")
TABLE_GROUPS = ("feol", "beol", "forbidden", "geometry", "pin")  # run_drc.py's get_list_of_tables


class KitError(RuntimeError):
    """The kit checker did not run to the end: its verdict cannot be believed.
    counts: the violations that the reports left behind say (what a careless driver would report)."""

    def __init__(self, msg, counts=None):
        super().__init__(msg)
        self.counts = counts if counts is not None else collections.Counter()


def kit_env(extra=None):
    return pdk.env(**(extra or {}))


def python_exe():
    return os.environ.get("PYTHON_EXE", sys.executable)


# A kit checker that has not finished after this long is stopped (with every process it started)
# and reported: seen once, a maximal-deck run hung for over an hour under heavy load.
TIMEOUT_S = int(os.environ.get("ETCHPHASE_KIT_TIMEOUT", "1800"))


def run_checker(cmd, log, env):
    """Run a kit checker in its own process group; stop the whole group on timeout."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        try:
            return p.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise KitError(f"{os.path.basename(cmd[1])} did not finish in {TIMEOUT_S} s (stopped); see {log}")


def fresh(run_dir):
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)


def parse_lyrdb(path):
    """(violations per rule, category names). Violations: the sum of <multiplicity> over
    report-database/items/item. Raises KitError when the file is not a KLayout report."""
    try:
        root = ET.parse(path).getroot()
        if root.tag != "report-database":
            raise ValueError(f"root element <{root.tag}>")
        counts = collections.Counter()
        items = root.find("items")
        for it in (items.findall("item") if items is not None else []):
            cat = (it.findtext("category") or "?").strip().strip("'")
            counts[cat] += int(it.findtext("multiplicity") or 1)
        cats = set()
        for c in root.iter("category"):
            name = c.findtext("name")
            if name:
                cats.add(name.strip().strip("'"))
        return counts, cats
    except (ET.ParseError, ValueError, OSError) as e:
        raise KitError(f"unparsable report {path}: {e}")


def count_lyrdb(path):
    return parse_lyrdb(path)[0]


_OUTPUT_RE = re.compile(r"""\.output\(\s*(['"])([^'"#]+)\1""")


def _deck_rules(files):
    names = set()
    for f in files:
        with open(f, errors="replace") as fh:
            names |= {m.group(2) for m in _OUTPUT_RE.finditer(fh.read())}
    return names


def drc_subruns(mp=None):
    """The sub-runs run_drc.py starts with our switches (--no_density, no table selected):
    {name: (deck files, the literal rule names those decks output)}."""
    tables = {}
    for group in TABLE_GROUPS:
        for f in sorted(glob.glob(os.path.join(DRC_DIR, "rule_decks", group, "*.drc"))):
            stem = os.path.splitext(os.path.basename(f))[0]
            parts = stem.split("_")
            tables.setdefault("_".join(parts[2:]) if len(parts) >= 3 else stem, []).append(f)
    maximal = [os.path.join(DRC_DIR, "rule_decks", "sg13g2_maximal.drc")]
    if not mp or mp == 1:
        runs = {"main": [os.path.join(DRC_DIR, "ihp-sg13g2.drc")] + [f for fs in tables.values() for f in fs],
                "sg13g2_maximal": maximal}
    else:
        runs = {"sg13g2_maximal": maximal, **tables}
    return {name: (files, _deck_rules(files)) for name, files in runs.items()}


# Lines of run_drc.py's output that mean something went wrong (the violation summary excepted).
_ERROR_RES = [re.compile(p) for p in (
    r"Traceback \(most recent call last\)", r"generated an exception", r"^ERROR\b", r"\bFATAL\b",
    r"\|\s*(ERROR|CRITICAL)\s*\|(?!\s*(=+|❌ --- KLayout DRC Check Failed: Violations were detected.*|"
    r"Violated rules are :.*)\s*$)")]


def check_drc_run(run_dir, gds, top, rc, mp=None, log=None):
    """Read a finished run_drc.py run folder; return the violation counts or raise KitError."""
    log = log or os.path.join(run_dir, "run_drc.out")
    stem = os.path.splitext(os.path.basename(gds))[0]
    prefix = os.path.join(run_dir, f"{stem}_{top}_")
    runs = drc_subruns(mp)
    problems = []  # (sub-run, what, file)

    text = ""
    if os.path.isfile(log):
        with open(log, errors="replace") as f:
            text = f.read()
    bad_lines = [l.strip() for l in text.splitlines() if any(r.search(l) for r in _ERROR_RES)]

    for name in runs:
        slog = prefix + name + ".log"
        if not os.path.isfile(slog):
            problems.append((name, "no log of its own (its KLayout run never got going)", slog))
            continue
        with open(slog, errors="replace") as f:
            if not re.search(r"completed in [0-9.]+ seconds", f.read()):
                problems.append((name, "did not finish (no 'completed in' line in its log)", slog))

    full = prefix + "full.lyrdb"
    reports = {}
    if len(runs) > 1:
        for name in runs:
            part = prefix + name + ".lyrdb"
            if os.path.isfile(part):
                problems.append((name, "report left unmerged (run_drc.py did not merge it)", part))
        if os.path.isfile(full):
            reports[full] = None
        else:
            problems.append(("merge", "no merged report", full))
    else:
        name = next(iter(runs))
        if os.path.isfile(prefix + name + ".lyrdb"):
            reports[prefix + name + ".lyrdb"] = None
        else:
            problems.append((name, "no report", prefix + name + ".lyrdb"))

    counts, cats = collections.Counter(), set()
    for path in reports:
        try:
            c, k = parse_lyrdb(path)
        except KitError as e:
            problems.append(("report", str(e), path))
            continue
        counts += c
        cats |= k
    if full in reports and not any(p[0] == "report" for p in problems):
        for name, (_, rules) in runs.items():
            own = rules - set().union(*(r for n, (_, r) in runs.items() if n != name))
            if own and not (own & cats):
                problems.append((name, f"report missing from the merged report (none of its {len(own)} rules "
                                       f"listed)", full))

    n = sum(counts.values())
    if rc not in (0, 1):
        problems.append(("run_drc.py", f"exit code {rc}", log))
    elif rc == 1 and n == 0:
        problems.append(("run_drc.py", "exit code 1 but the reports hold no violation", log))
    elif rc == 0 and n > 0:
        problems.append(("run_drc.py", f"exit code 0 but the reports hold {n} violation(s)", log))
    if bad_lines:
        problems.append(("run_drc.py", f"error in its output: {bad_lines[0][:160]!r}", log))

    if problems:
        # what the reports left behind say: what a driver that trusted them would have reported
        left = collections.Counter()
        for path in glob.glob(os.path.join(run_dir, "*.lyrdb")):
            try:
                left += parse_lyrdb(path)[0]
            except KitError:
                pass
        counts = left
        first = problems[0]
        more = f"; also {', '.join(sorted({p[0] + ': ' + p[1] for p in problems[1:]}))}" if problems[1:] else ""
        raise KitError(f"{top}: kit DRC sub-run {first[0]} failed: {first[1]} ({first[2]}); run_drc.py exit {rc}"
                       f"{more}; see {log}", counts)
    return counts


def drc(gds, top, run_dir, mp=None, env=None):
    """Kit DRC of `top` in `gds`: (violations per rule, seconds). Raises KitError when the checker
    (or any of its sub-runs) failed. env: extra environment variables for the run."""
    fresh(run_dir)
    t = time.time()
    cmd = [python_exe(), os.path.join(DRC_DIR, "run_drc.py"), f"--path={gds}", "--no_density",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    if mp:
        cmd.append(f"--mp={mp}")
    log = os.path.join(run_dir, "run_drc.out")
    rc = run_checker(cmd, log, kit_env(env))
    counts = check_drc_run(run_dir, gds, top, rc, mp, log)
    return counts, time.time() - t


def lvs(gds, cdl, top, run_dir, env=None):
    """Kit LVS: ("match" | "mismatch" | "error", seconds). "error": run_lvs.py exited nonzero, or
    its logs say neither match nor mismatch."""
    fresh(run_dir)
    t = time.time()
    cmd = [python_exe(), os.path.join(TECH, "lvs", "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    log = os.path.join(run_dir, "run_lvs.out")
    try:
        rc = run_checker(cmd, log, kit_env(env))
    except KitError:
        return "error", time.time() - t
    text = ""
    for lg in glob.glob(os.path.join(run_dir, "*.log")):
        with open(lg, errors="replace") as f:
            text += f.read()
    if rc != 0:
        verdict = "error"
    elif "Congratulations! Netlists match." in text:
        verdict = "match"
    elif "Netlists don't match" in text:
        verdict = "mismatch"
    else:
        verdict = "error"
    return verdict, time.time() - t


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc")
    d.add_argument("--gds", required=True)
    d.add_argument("--top", required=True)
    d.add_argument("--run-dir", required=True)
    d.add_argument("--mp", type=int)
    d.add_argument("--json", help="write the counts here")
    l = sub.add_parser("lvs")
    l.add_argument("--gds", required=True)
    l.add_argument("--cdl", required=True)
    l.add_argument("--top", required=True)
    l.add_argument("--run-dir", required=True)
    l.add_argument("--json")
    a = ap.parse_args()
    for f in [a.gds] + ([a.cdl] if a.cmd == "lvs" else []):
        if not os.path.isfile(f):
            print(f"kit.py: {a.top}: no such file {f}", file=sys.stderr)
            return 2
    if a.cmd == "drc":
        try:
            counts, secs = drc(a.gds, a.top, a.run_dir, a.mp)
        except KitError as e:
            print(f"kit.py: {e}", file=sys.stderr)
            result, code = {"cell": a.top, "verdict": "error", "error": str(e)}, 3
        else:
            n = sum(counts.values())
            rules = ", ".join(f"{k}={v}" for k, v in sorted(counts.items())) or "-"
            print(f"{a.top}: kit DRC {n} violation(s) [{rules}] in {secs:.1f} s ({a.gds})")
            result = {"cell": a.top, "verdict": "clean" if n == 0 else "violations", "violations": n,
                      "rules": dict(counts), "seconds": round(secs, 1)}
            code = 0 if n == 0 else 1
    else:
        verdict, secs = lvs(a.gds, a.cdl, a.top, a.run_dir)
        line = f"{a.top}: kit LVS {verdict} in {secs:.1f} s ({a.gds} vs {a.cdl})"
        if verdict == "error":
            print(f"kit.py: {line}: run_lvs.py failed or gave no verdict; see "
                  f"{os.path.join(a.run_dir, 'run_lvs.out')}", file=sys.stderr)
        else:
            print(line)
        result = {"cell": a.top, "lvs": verdict, "seconds": round(secs, 1)}
        code = {"match": 0, "mismatch": 1}.get(verdict, 3)
    if a.json:
        tmp = a.json + ".tmp"
        with open(tmp, "w") as f:
            json.dump(result, f, indent=1)
        os.replace(tmp, a.json)
    return code


if __name__ == "__main__":
    sys.exit(main())
