#!/usr/bin/env python3
"""Regenerate the committed views of the CMOS interface cells (the future `make lib`):

  lib/liberty/etchphase_cmos_tables.json    the characterisation tables (all corners) and its date
  lib/liberty/etchphase_cmos_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib
  lib/lef/etchphase_cmos.lef                the four cells' LEF (etchphase cell), merged
  lib/verilog/etchphase_cmos.v              Verilog views with specify (numbers from the tables)

  make_lib.py [--out-dir lib] [--jobs N] [--work build/liberty]      characterise, then write
  make_lib.py --from-tables [F]             write from a tables JSON (default: the committed one)

Steps: etchphase draws the cells (build/liberty/cells), Magic extracts them and checks them
against cdl/ (build/liberty/extract), char.py characterises them at the three corners in ngspice
(about 5 minutes on 8 cores; its wall time and counts go to build/liberty/char_meta.json, not to
the committed files), libwrite.py and verilog.py write the views.

Dates: the tables JSON carries the date of characterisation that the Liberty headers print. A
run whose tables equal the committed ones keeps the committed date; new numbers get today's date
(UTC); SOURCE_DATE_EPOCH, when set, gives the date instead. So the same inputs give the same
bytes on every run, on any day. Numbers are stored rounded to 6 significant digits.
"""

import argparse
import datetime
import json
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import char  # noqa: E402
import libwrite  # noqa: E402
import verilog  # noqa: E402

ETCH = os.path.join(C.ROOT, "target", "release", "etchphase")
TABLES = f"liberty/{C.LIBNAME}_tables.json"
COMMITTED_TABLES = os.path.join(C.ROOT, "lib", TABLES)


def rounded(x):
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, list):
        return [rounded(v) for v in x]
    if isinstance(x, tuple):
        return [rounded(v) for v in x]
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    return x


def draw_cells(out):
    if not os.path.exists(ETCH):
        raise SystemExit(f"make_lib.py: {ETCH} missing (cargo build --release --locked)")
    os.makedirs(out, exist_ok=True)
    for cell in C.CELLS:
        p = subprocess.run([ETCH, "cell", cell, "--out", out], capture_output=True, text=True)
        if p.returncode != 0:
            raise SystemExit(f"make_lib.py: etchphase cell {cell} failed:\n{p.stderr}")


def lef_macro(path, cell):
    text = open(path).read()
    a = text.index(f"MACRO {cell}")
    end = f"END {cell}"
    b = text.index(end, a) + len(end)
    return text[a:b]


def lef_size(path, cell):
    for line in lef_macro(path, cell).splitlines():
        w = line.split()
        if w[:1] == ["SIZE"]:
            return float(w[1]), float(w[3])
    raise RuntimeError(f"{path}: no SIZE")


def merged_lef(cell_dir):
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           "# etchphase CMOS interface cells (if_sync, if_sense, cmos_icg, cmos_clkmux2) for IHP SG13G2.",
           "# Written by flow/liberty/make_lib.py from the LEF of `etchphase cell`; do not edit.",
           "# SITE CoreSite is the kit's (sg13g2_stdcell.lef): read that LEF first."]
    for cell in C.CELLS:
        out.append(lef_macro(os.path.join(cell_dir, cell + ".lef"), cell))
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def tables_text(t):
    return json.dumps(t, indent=0, sort_keys=True) + "\n"


def characterise(a, cells):
    ext = os.path.join(a.work, "extract")
    p = subprocess.run([sys.executable, os.path.join(C.ROOT, "flow/extract/extract.py"), "--gds-dir", cells,
                        "--cells", ",".join(C.CELLS), "--out", ext, "--check"], capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("make_lib.py: extraction check failed:\n" + p.stdout + p.stderr)
    data = char.run_all(C.CELLS, list(C.CORNERS), a.jobs, os.path.join(a.work, "work"), ext,
                        log=lambda m: print(m, flush=True))
    m = data["meta"]
    write(os.path.join(a.work, "char_meta.json"), json.dumps(m, indent=1) + "\n")
    print(f"characterisation: {m['points']} points, {m['rounds']} rounds, {m['wall_s']} s wall on {m['jobs']} jobs",
          flush=True)
    tables = {"library": C.LIBNAME, "ngspice": m["ngspice"], "extractor": m["extractor"],
              "corners": {c: list(C.CORNERS[c]) for c in C.CORNERS}, "results": rounded(data["results"])}
    if os.environ.get("SOURCE_DATE_EPOCH"):
        t = datetime.datetime.fromtimestamp(int(os.environ["SOURCE_DATE_EPOCH"]), datetime.timezone.utc)
        date = t.strftime("%Y-%m-%d")
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        if os.path.exists(COMMITTED_TABLES):
            old = json.load(open(COMMITTED_TABLES))
            if {k: v for k, v in old.items() if k != "date"} == tables:
                date = old["date"]
                print(f"tables equal the committed ones: date kept ({date})")
            else:
                print(f"tables differ from the committed ones: date {date}")
    tables["date"] = date
    return tables


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out-dir", default=os.path.join(C.ROOT, "lib"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--from-tables", nargs="?", const=COMMITTED_TABLES,
                    help="write from this tables JSON (default: the committed one); no simulation")
    ap.add_argument("--work", default=os.path.join(C.ROOT, "build", "liberty"))
    a = ap.parse_args()
    t0 = time.time()
    cells = os.path.join(a.work, "cells")
    draw_cells(cells)
    if a.from_tables:
        tables = json.load(open(a.from_tables))
    else:
        tables = characterise(a, cells)
    write(os.path.join(a.out_dir, TABLES), tables_text(tables))
    areas = {}
    for cell in C.CELLS:
        w, h = lef_size(os.path.join(cells, cell + ".lef"), cell)
        areas[cell] = round(w * h, 4)
    for corner in C.CORNERS:
        stem = C.CORNERS[corner][3]
        path = os.path.join(a.out_dir, "liberty", f"{C.LIBNAME}_{stem}.lib")
        write(path, libwrite.library(corner, tables, areas, tables["date"]))
        print(f"wrote {path}")
    path = os.path.join(a.out_dir, "verilog", f"{C.LIBNAME}.v")
    write(path, verilog.verilog(tables))
    print(f"wrote {path}")
    path = os.path.join(a.out_dir, "lef", f"{C.LIBNAME}.lef")
    write(path, merged_lef(cells))
    print(f"wrote {path}")
    print(f"make_lib.py: done in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
