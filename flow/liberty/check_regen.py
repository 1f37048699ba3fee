#!/usr/bin/env python3
"""Committed views of the CMOS interface cells against a fresh regeneration (the test of `make lib`).

  check_regen.py [--fast] [--jobs N] [--selftest]

Runs make_lib.py into a temporary directory and compares every file byte for byte with the
committed one: lib/liberty/etchphase_cmos_tables.json, lib/liberty/etchphase_cmos_*.lib,
lib/lef/etchphase_cmos.lef, lib/verilog/etchphase_cmos.v. By default the full flow (draw,
extract, characterise at three corners in ngspice, write: about 5 minutes on 8 cores); --fast
writes from the committed tables JSON only (seconds: the writers, the LEF and the drawn cells).
Exit 1 on any difference (the first differing line is printed). --selftest: a committed copy with
one digit changed must be reported as different.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

FILES = ([f"liberty/{C.LIBNAME}_tables.json"] + [f"liberty/{C.LIBNAME}_{c[3]}.lib" for c in C.CORNERS.values()]
         + [f"lef/{C.LIBNAME}.lef", f"verilog/{C.LIBNAME}.v"])


def compare(committed, fresh):
    errs = []
    for f in FILES:
        a, b = os.path.join(committed, f), os.path.join(fresh, f)
        if not os.path.exists(a) or not os.path.exists(b):
            errs.append(f"{f}: missing ({'committed' if not os.path.exists(a) else 'regenerated'})")
            continue
        ta, tb = open(a, "rb").read(), open(b, "rb").read()
        if ta != tb:
            la, lb = ta.decode().splitlines(), tb.decode().splitlines()
            k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
            errs.append(f"{f}: differs from line {k + 1}: committed {la[k] if k < len(la) else '<end>'!r} "
                        f"regenerated {lb[k] if k < len(lb) else '<end>'!r}")
    return errs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--fast", action="store_true")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    committed = os.path.join(C.ROOT, "lib")
    rc = 0
    with tempfile.TemporaryDirectory() as d:
        cmd = [sys.executable, os.path.join(C.ROOT, "flow/liberty/make_lib.py"), "--out-dir", d, "--jobs", str(a.jobs),
               "--work", os.path.join(C.ROOT, "build/liberty_regen")]
        if a.fast:
            cmd += ["--from-tables"]
        p = subprocess.run(cmd, capture_output=True, text=True)
        tail = [l for l in p.stdout.splitlines() if l.startswith(("characterisation", "make_lib"))]
        print("\n".join(tail))
        if p.returncode != 0:
            print(p.stdout[-2000:] + p.stderr[-2000:])
            print("ERROR make_lib.py failed")
            return 1
        errs = compare(committed, d)
        for e in errs:
            print("ERROR " + e)
        print(f"regeneration check: {len(FILES)} files, {len(errs)} differ"
              + (" (from the committed tables)" if a.fast else " (full characterisation)"))
        rc = 1 if errs else 0
        if a.selftest:
            with tempfile.TemporaryDirectory() as d2:
                shutil.copytree(committed, d2, dirs_exist_ok=True)
                f = os.path.join(d2, FILES[1])
                text = open(f).read()
                k = text.index("cell_rise")
                k = text.index('"', text.index("values", k)) + 1
                digit = next(i for i in range(k, k + 20) if text[i].isdigit() and text[i] != "0")
                text = text[:digit] + str((int(text[digit]) % 9) + 1) + text[digit + 1:]
                with open(f, "w") as fh:
                    fh.write(text)
                e2 = compare(d2, d)
                print(f"selftest: a committed copy with one digit changed: {len(e2)} difference(s)"
                      + (f" ({e2[0][:150]})" if e2 else ""))
                if not e2:
                    print("ERROR selftest: the changed copy passed")
                    rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
