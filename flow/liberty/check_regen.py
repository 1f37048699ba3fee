#!/usr/bin/env python3
"""Committed views of the CMOS interface cells against a fresh regeneration (the test of `make lib`).

  check_regen.py [--fast | --corners typ,slow[,fast]] [--committed lib] [--out DIR]
                 [--damaged DIR ...] [--jobs N] [--selftest]

Full mode (default, all three corners): make_lib.py draws the cells, extracts them with Magic and
characterises them in ngspice into a fresh folder (--out, removed and made anew), and every file
is compared byte for byte with the committed one: lib/liberty/etchphase_cmos_tables.json,
lib/liberty/etchphase_cmos_*.lib, lib/lef/etchphase_cmos.lef, lib/verilog/etchphase_cmos.v.
The Liberty headers print the date of the committed tables (SOURCE_DATE_EPOCH is set from it),
so any difference is a difference of numbers, after the documented rounding (6 significant
digits in the JSON, 5 in the Liberty).

--corners typ,slow: characterise those corners only; the tables JSON is compared corner by corner
(every number of those corners, and the header fields), the Liberty files of those corners byte
for byte, and the LEF; the Verilog view (all three corners) is not regenerated.

--fast: no simulation; the views are written from the committed tables JSON (seconds): this only
shows that the committed .lib/.v/.lef are what the writers make of the committed tables.

--damaged DIR (repeatable): a copy of lib/ with a planted fault; it must differ from the same fresh
regeneration (no second characterisation). --selftest: a committed copy with one Liberty digit
changed must differ.
Exit 0 when the committed files equal the regeneration and every damaged copy differs, 1 otherwise,
2 on bad input.
"""
import argparse
import datetime
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

TABLES = f"liberty/{C.LIBNAME}_tables.json"
LEF = f"lef/{C.LIBNAME}.lef"
VERILOG = f"verilog/{C.LIBNAME}.v"


def lib_file(corner):
    return f"liberty/{C.LIBNAME}_{C.CORNERS[corner][3]}.lib"


def first_diff(a, b, name):
    la, lb = a.splitlines(), b.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
    n = sum(x != y for x, y in zip(la, lb)) + abs(len(la) - len(lb))
    return (f"{name}: {n} line(s) differ, first at line {k + 1}: committed {la[k] if k < len(la) else '<end>'!r} "
            f"regenerated {lb[k] if k < len(lb) else '<end>'!r}")


def json_diffs(a, b, path=""):
    """Every leaf where a and b differ -> [(path, a value, b value)]."""
    if isinstance(a, dict) and isinstance(b, dict):
        out = []
        for k in sorted(set(a) | set(b)):
            out += json_diffs(a.get(k), b.get(k), f"{path}/{k}")
        return out
    if isinstance(a, list) and isinstance(b, list) and len(a) == len(b):
        out = []
        for i, (x, y) in enumerate(zip(a, b)):
            nm = x.get("name") if isinstance(x, dict) and "name" in x else i
            out += json_diffs(x, y, f"{path}/{nm}")
        return out
    return [] if a == b else [(path, a, b)]


def compare(committed, fresh, corners, full):
    """Differences between the committed lib/ folder and a regeneration -> list of one-line errors."""
    errs = []
    files = [lib_file(c) for c in corners] + [LEF] + ([TABLES, VERILOG] if full else [])
    for f in files:
        a, b = os.path.join(committed, f), os.path.join(fresh, f)
        if not os.path.isfile(a) or not os.path.isfile(b):
            errs.append(f"{f}: missing ({'committed' if not os.path.isfile(a) else 'regenerated'})")
            continue
        ta, tb = open(a, "rb").read(), open(b, "rb").read()
        if ta != tb:
            errs.append(first_diff(ta.decode(), tb.decode(), f))
    if not full:
        a, b = os.path.join(committed, TABLES), os.path.join(fresh, TABLES)
        if not os.path.isfile(a) or not os.path.isfile(b):
            errs.append(f"{TABLES}: missing ({'committed' if not os.path.isfile(a) else 'regenerated'})")
        else:
            ja, jb = json.load(open(a)), json.load(open(b))
            ja["corners"] = {c: v for c, v in ja["corners"].items() if c in corners}
            ja["results"] = {c: v for c, v in ja["results"].items() if c in corners}
            d = json_diffs(ja, jb)
            if d:
                p, x, y = d[0]
                errs.append(f"{TABLES} ({','.join(corners)}): {len(d)} value(s) differ, first {p}: committed {x!r} "
                            f"regenerated {y!r}")
    return errs


def date_epoch(committed):
    f = os.path.join(committed, TABLES)
    if not os.path.isfile(f):
        C._fail(f"check_regen.py: {f} missing")
    try:
        d = datetime.datetime.strptime(json.load(open(f))["date"], "%Y-%m-%d").replace(tzinfo=datetime.timezone.utc)
    except (KeyError, ValueError, json.JSONDecodeError) as e:
        C._fail(f"check_regen.py: {f}: no valid date ({e})")
    return str(int(d.timestamp()))


def selftest_copy(committed, d2, corners):
    shutil.copytree(committed, d2, dirs_exist_ok=True)
    f = os.path.join(d2, lib_file(corners[0]))
    text = open(f).read()
    k = text.index("cell_rise")
    k = text.index('"', text.index("values", k)) + 1
    digit = next(i for i in range(k, k + 20) if text[i].isdigit() and text[i] != "0")
    text = text[:digit] + str((int(text[digit]) % 9) + 1) + text[digit + 1:]
    with open(f, "w") as fh:
        fh.write(text)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--fast", action="store_true")
    ap.add_argument("--corners", default=",".join(C.CORNERS))
    ap.add_argument("--committed", default=os.path.join(C.ROOT, "lib"))
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build/liberty_regen"),
                    help="fresh folder for the regeneration (removed and made anew)")
    ap.add_argument("--damaged", action="append", default=[])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    corners = [c for c in C.CORNERS if c in a.corners.split(",")]
    bad = [c for c in a.corners.split(",") if c not in C.CORNERS]
    if bad or not corners:
        C._fail(f"check_regen.py: unknown corner {bad[0] if bad else a.corners!r} (typ, slow, fast)")
    if a.fast and len(corners) != len(C.CORNERS):
        C._fail("check_regen.py: --fast writes every corner from the tables; --corners is for a characterisation")
    for d in [a.committed] + a.damaged:
        if not os.path.isdir(d):
            C._fail(f"check_regen.py: {d} missing")
    full = len(corners) == len(C.CORNERS)
    a.out, a.committed = os.path.abspath(a.out), os.path.abspath(a.committed)
    a.damaged = [os.path.abspath(d) for d in a.damaged]
    t0 = time.time()
    if os.path.exists(a.out):
        shutil.rmtree(a.out)
    views, work = os.path.join(a.out, "lib"), os.path.join(a.out, "work")
    os.makedirs(views)
    cmd = [sys.executable, os.path.join(C.ROOT, "flow/liberty/make_lib.py"), "--out-dir", views, "--jobs", str(a.jobs),
           "--work", work]
    if a.fast:
        cmd += ["--from-tables", os.path.join(a.committed, TABLES)]
    else:
        cmd += ["--corners", ",".join(corners)]
    env = dict(os.environ, SOURCE_DATE_EPOCH=date_epoch(a.committed))
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    with open(os.path.join(a.out, "make_lib.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    tail = [l for l in p.stdout.splitlines() if l.startswith(("characterisation", "make_lib"))]
    print("\n".join(tail))
    if p.returncode != 0:
        last = (p.stdout + p.stderr).strip().splitlines()[-1:] or [f"exit {p.returncode}"]
        print(f"ERROR make_lib.py failed ({os.path.join(a.out, 'make_lib.log')}): {last[0]}")
        return 1
    errs = compare(a.committed, views, corners, full)
    for e in errs:
        print("ERROR " + e)
    what = ("from the committed tables, no simulation" if a.fast else
            f"characterised anew at {','.join(corners)}")
    print(f"regeneration check: {os.path.relpath(a.committed, C.ROOT) if a.committed.startswith(C.ROOT) else a.committed}"
          f" against a fresh regeneration ({what}): {len(errs)} file(s) differ, {time.time() - t0:.0f} s")
    rc = 1 if errs else 0
    damaged = list(a.damaged)
    tmp = None
    if a.selftest:
        tmp = tempfile.mkdtemp()
        selftest_copy(a.committed, tmp, corners)
        damaged.append(tmp)
    for d in damaged:
        e2 = compare(d, views, corners, full)
        name = "selftest (one Liberty digit changed)" if d == tmp else d
        print(f"damaged copy {name}: {len(e2)} file(s) differ" + (f"; {e2[0][:200]}" if e2 else ""))
        if not e2:
            print(f"ERROR damaged copy {name} equals the regeneration")
            rc = 1
    if tmp:
        shutil.rmtree(tmp)
    return rc


if __name__ == "__main__":
    sys.exit(main())
