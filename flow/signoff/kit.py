#!/usr/bin/env python3
"""Run the kit's own checkers (run_drc.py, run_lvs.py) and read their verdicts.

Run with $PYTHON_EXE (it has the klayout module the kit's scripts need).

  kit.py drc --gds F --top T --run-dir D        exit 0 when the kit's DRC reports no violation
  kit.py lvs --gds F --cdl C --top T --run-dir D exit 0 when the kit's LVS says the netlists match

DRC: all rules (no rule disabled), --no_density (density rules always fail on a lone cell).
The verdict is the sum of <multiplicity> over the lyrdb's items, never the list of categories.
LVS: run_lvs.py exits 0 even on a mismatch; the verdict is the log's match line.
Each run prints one line: name, verdict, counts per rule, seconds.
"""
import argparse
import collections
import glob
import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout", "tech")


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = PDK_ROOT
    return env


def python_exe():
    return os.environ.get("PYTHON_EXE", sys.executable)


# A kit checker that has not finished after this long is stopped (with every process it started)
# and reported: seen once, a maximal-deck run hung for over an hour under heavy load.
TIMEOUT_S = int(os.environ.get("ETCHPHASE_KIT_TIMEOUT", "1800"))


def run_checker(cmd, log, env):
    """Run a kit checker in its own process group; stop the whole group on timeout."""
    import signal
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        try:
            return p.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise RuntimeError(f"{cmd[1]} did not finish in {TIMEOUT_S} s (stopped); see {log}")


def fresh(run_dir):
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)


def count_lyrdb(path):
    """Violations per rule: the sum of <multiplicity> over report-database/items/item."""
    root = ET.parse(path).getroot()
    counts = collections.Counter()
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] += int(it.findtext("multiplicity") or 1)
    return counts


def drc(gds, top, run_dir, mp=None):
    fresh(run_dir)
    t = time.time()
    cmd = [python_exe(), os.path.join(TECH, "drc", "run_drc.py"), f"--path={gds}", "--no_density",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    if mp:
        cmd.append(f"--mp={mp}")
    log = os.path.join(run_dir, "run_drc.out")
    rc = run_checker(cmd, log, kit_env())
    dbs = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"{top}: run_drc.py (exit {rc}) wrote no .lyrdb; see {log}")
    counts = collections.Counter()
    for db in dbs:
        counts += count_lyrdb(db)
    return counts, time.time() - t


def lvs(gds, cdl, top, run_dir):
    fresh(run_dir)
    t = time.time()
    cmd = [python_exe(), os.path.join(TECH, "lvs", "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={top}"]
    log = os.path.join(run_dir, "run_lvs.out")
    run_checker(cmd, log, kit_env())
    text = ""
    for lg in glob.glob(os.path.join(run_dir, "*.log")):
        with open(lg, errors="replace") as f:
            text += f.read()
    if "Congratulations! Netlists match." in text:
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
        counts, secs = drc(a.gds, a.top, a.run_dir, a.mp)
        n = sum(counts.values())
        rules = ", ".join(f"{k}={v}" for k, v in sorted(counts.items())) or "-"
        print(f"{a.top}: kit DRC {n} violation(s) [{rules}] in {secs:.1f} s ({a.gds})")
        result = {"cell": a.top, "violations": n, "rules": dict(counts), "seconds": round(secs, 1)}
        ok = n == 0
    else:
        verdict, secs = lvs(a.gds, a.cdl, a.top, a.run_dir)
        print(f"{a.top}: kit LVS {verdict} in {secs:.1f} s ({a.gds} vs {a.cdl})")
        result = {"cell": a.top, "lvs": verdict, "seconds": round(secs, 1)}
        ok = verdict == "match"
    if a.json:
        with open(a.json, "w") as f:
            json.dump(result, f, indent=1)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
