#!/usr/bin/env python3
"""Kit sign-off of the generated cells: run_drc.py and run_lvs.py on every sign-off target, in
parallel across cores, with a progress line per finished run, and the summary table in
reports/signoff.md (cell, kit DRC violations, LVS result, seconds).

  signoff.py --what drc|lvs|both --dir build/signoff [--jobs N] [--report reports/signoff.md]

Targets come from DIR/targets.json, written by `etchphase signoff-set` (a tapless cell is checked
between two adb_tap cells, which give its wells their ties and keep LU.a/LU.b; a cell without
devices also gets a decap beside it so that its LVS has something to compare):
  adb_tap            DRC alone (it is a complete cell)
  tap_<cell>         DRC and LVS of the cell's context row against the row's CDL
  adb_array          DRC of the abutment array
Areas and device counts come from DIR/cells.json. Results accumulate in DIR/results.json so
`make drc` and `make lvs` fill the same table.
Exit status 1 when any run is not clean.

report_diff(new, committed) compares two such reports as a rerun must reproduce them: every table
row (cell, family, size, area, transistors, DRC count and rules, LVS) and the array line; not the
date nor the seconds, which are the run's.
"""
import argparse
import concurrent.futures as cf
import datetime
import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402



def load_targets(d):
    with open(os.path.join(d, "targets.json")) as f:
        return json.load(f)["targets"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--what", choices=["drc", "lvs", "both"], default="both")
    ap.add_argument("--dir", default="build/signoff")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--report", default="reports/signoff.md")
    a = ap.parse_args()

    if not os.path.isfile(os.path.join(a.dir, "targets.json")):
        print(f"signoff.py: {a.dir}/targets.json is missing (run make cells first)", file=sys.stderr)
        return 2
    targets = load_targets(a.dir)
    jobs = []
    # The biggest layouts first, so the long runs start early.
    for t in sorted(targets, key=lambda t: -os.path.getsize(os.path.join(a.dir, t["gds"]))):
        gds = os.path.join(a.dir, t["gds"])
        if t["drc"] and a.what in ("drc", "both"):
            jobs.append(("drc", t["top"], gds, None))
        if t["lvs"] and a.what in ("lvs", "both"):
            jobs.append(("lvs", t["top"], gds, os.path.join(a.dir, t["cdl"])))

    res_path = os.path.join(a.dir, "results.json")
    results = {}
    if os.path.isfile(res_path):
        with open(res_path) as f:
            results = json.load(f)
    t0 = time.time()
    bad = 0

    def run(job):
        kind, top, gds, cdl = job
        rd = os.path.join(a.dir, "runs", f"{kind}_{top}")
        t = time.time()
        try:
            if kind == "drc":
                counts, secs = kit.drc(gds, top, rd)
                return job, {"violations": sum(counts.values()), "rules": dict(counts), "seconds": round(secs, 1)}
            verdict, secs = kit.lvs(gds, cdl, top, rd)
            return job, {"lvs": verdict, "seconds": round(secs, 1)}
        except (kit.KitError, RuntimeError) as e:
            # The checker did not run to the end: no verdict, the row says why (never "0").
            r = {"error": str(e), "seconds": round(time.time() - t, 1)}
            return job, dict(r, **({"violations": None, "rules": {}} if kind == "drc" else {"lvs": "error"}))

    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(run, j) for j in jobs]
        for k, fut in enumerate(cf.as_completed(futs), 1):
            (kind, top, _, _), r = fut.result()
            results.setdefault(top, {})[kind] = r
            if kind == "drc":
                ok = r["violations"] == 0
                detail = (f"{r['violations']} violation(s)" + (f" {r['rules']}" if r["rules"] else "")
                          if r["violations"] is not None else f"ERROR {r['error']}")
            else:
                ok = r["lvs"] == "match"
                detail = r["lvs"]
            bad += not ok
            print(f"[{k}/{len(jobs)}] {top}: kit {kind.upper()} {detail}, {r['seconds']} s "
                  f"(elapsed {time.time() - t0:.0f} s)", flush=True)
    with open(res_path, "w") as f:
        json.dump(results, f, indent=1, sort_keys=True)
    write_report(results, targets, a.dir, a.report)
    print(f"{len(jobs)} run(s), {bad} not clean, {time.time() - t0:.0f} s; table in {a.report}")
    return 1 if bad else 0


def write_report(results, targets, d, path):
    cells = {}
    cj = os.path.join(d, "cells.json")
    if os.path.isfile(cj):
        with open(cj) as f:
            cells = {c["name"]: c for c in json.load(f)["cells"]}
    lines = [
        "# Kit sign-off of the generated cells",
        "",
        f"Generated by `make drc` / `make lvs` (flow/signoff/signoff.py) on "
        f"{datetime.date.today().isoformat()}, kit {kit.KIT}.",
        "DRC: run_drc.py, all rules, --no_density (density always fails on a lone cell); count = sum of",
        "lyrdb item multiplicities. LVS: run_lvs.py against the hand-written CDL (the context row's CDL",
        "is written from its description); verdict from the log's match line. Each cell is checked in",
        "its context row `tap_<cell>` (between two adb_tap; device-less cells also beside adb_decap_4).",
        "",
        "| cell | family | size (um) | area (um2) | transistors | kit DRC violations | kit LVS | seconds (DRC + LVS) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for t in targets:
        top = t["top"]
        r = results.get(top, {})
        dr, lv = r.get("drc"), r.get("lvs")
        dtxt = ("not run" if dr is None else "ERROR (checker did not finish)" if dr["violations"] is None else str(dr["violations"]) +
                ("" if not dr["rules"] else " (" + ", ".join(f"{k} {v}" for k, v in sorted(dr["rules"].items())) + ")"))
        ltxt = "n/a" if not t["lvs"] else ("not run" if lv is None else lv["lvs"])
        secs = sum(x["seconds"] for x in (dr, lv) if x)
        c = cells.get(t["cell"])
        if c:
            size = f"{c['width_um']:.2f} x {c['height_um']:.2f}"
            row = f"| {t['cell']} | {c['family']} | {size} | {c['area_um2']:.2f} | {c['devices']} |"
        else:
            row = f"| {t['cell']} | | | | |"
            if t.get("summary"):
                notes.append(t["summary"])
        lines.append(f"{row} {dtxt} | {ltxt} | {secs:.1f} |")
    if notes:
        lines += ["", "Array: " + "; ".join(notes)]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)


def report_rows(text):
    """{cell: the row's fields without the seconds} and {"Array": [the array line]} of a report."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| cell |"):
            f = [x.strip() for x in line.strip().strip("|").split("|")]
            rows[f[0]] = f[:-1]
        elif line.startswith("Array: "):
            rows["Array"] = [line]
    return rows


def report_diff(new, committed):
    """-> a line per row that differs between two reports' texts (report_rows), empty when equal."""
    a, b = report_rows(new), report_rows(committed)
    return [f"{k}: committed {' | '.join(b[k]) if k in b else '(no row)'}; now {' | '.join(a[k]) if k in a else '(no row)'}"
            for k in list(b) + [k for k in a if k not in b] if a.get(k) != b.get(k)]


if __name__ == "__main__":
    sys.exit(main())
