#!/usr/bin/env python3
"""Regenerate the committed views of the CMOS interface cells (the future `make lib`):

  lib/liberty/etchphase_cmos_tables.json    the characterisation tables (all corners) and its date
  lib/liberty/etchphase_cmos_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib
  lib/lef/etchphase_cmos.lef                the four cells' LEF (etchphase cell), merged
  lib/verilog/etchphase_cmos.v              Verilog views with specify (numbers from the tables)

  make_lib.py [--out-dir lib] [--jobs N] [--work build/liberty] [--corners typ,slow,fast]
                                            draw, extract, characterise, write
  make_lib.py --from-tables [F]             write from a tables JSON (default: the committed one)

Steps: etchphase draws the cells into <work>/cells and Magic extracts them into <work>/extract,
checked against cdl/ (both folders are removed and made anew on every run: nothing is reused),
char.py characterises them in ngspice (<work>/sim; about 5 minutes on 8 cores for three
corners; its wall time and counts go to <work>/char_meta.json, not to the committed files),
libwrite.py and verilog.py write the views.

--corners with fewer than the three corners (the regeneration check in CI) writes the tables JSON
with those corners only and their Liberty files, plus the LEF; no Verilog (its specify blocks
need all three corners).

Dates: the tables JSON carries the date of characterisation that the Liberty headers print. A
run whose tables equal the committed ones (for the corners run) keeps the committed date; new
numbers get today's date (UTC); SOURCE_DATE_EPOCH, when set, gives the date instead. So the same
inputs give the same bytes on every run, on any day. Numbers are stored rounded to 6 significant
digits (the documented rounding: the Liberty prints them with 5).
"""

import argparse
import datetime
import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import char  # noqa: E402
import libwrite  # noqa: E402
import verilog  # noqa: E402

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


def characterise(a, ext, corners):
    data = char.run_all(C.CELLS, corners, a.jobs, os.path.join(a.work, "sim"), ext,
                        log=lambda m: print(m, flush=True))
    m = data["meta"]
    write(os.path.join(a.work, "char_meta.json"), json.dumps(m, indent=1) + "\n")
    print(f"characterisation: {m['points']} points, {m['rounds']} rounds, {m['wall_s']} s wall on {m['jobs']} jobs",
          flush=True)
    tables = {"library": C.LIBNAME, "ngspice": m["ngspice"], "extractor": m["extractor"],
              "corners": {c: list(C.CORNERS[c]) for c in corners}, "results": rounded(data["results"])}
    if os.environ.get("SOURCE_DATE_EPOCH"):
        t = datetime.datetime.fromtimestamp(int(os.environ["SOURCE_DATE_EPOCH"]), datetime.timezone.utc)
        date = t.strftime("%Y-%m-%d")
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        if os.path.exists(COMMITTED_TABLES):
            old = json.load(open(COMMITTED_TABLES))
            old["corners"] = {c: v for c, v in old["corners"].items() if c in corners}
            old["results"] = {c: v for c, v in old["results"].items() if c in corners}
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
    ap.add_argument("--corners", default=",".join(C.CORNERS), help="corners to characterise (default: all three)")
    a = ap.parse_args()
    t0 = time.time()
    corners = [c for c in C.CORNERS if c in a.corners.split(",")]
    bad = [c for c in a.corners.split(",") if c not in C.CORNERS]
    if bad or not corners:
        C._fail(f"make_lib.py: unknown corner {bad[0] if bad else a.corners!r} (typ, slow, fast)")
    if a.from_tables and len(corners) != len(C.CORNERS):
        C._fail("make_lib.py: --corners applies to a characterisation, not to --from-tables")
    if a.from_tables:
        if not os.path.isfile(a.from_tables):
            C._fail(f"make_lib.py: {a.from_tables} missing")
        cells, _ = C.fresh_cells(os.path.join(a.work, "cells"))
        tables = json.load(open(a.from_tables))
    else:
        cells, ext = C.fresh_cells(os.path.join(a.work, "cells"), os.path.join(a.work, "extract"))
        tables = characterise(a, ext, corners)
    write(os.path.join(a.out_dir, TABLES), tables_text(tables))
    areas = {}
    for cell in C.CELLS:
        w, h = lef_size(os.path.join(cells, cell + ".lef"), cell)
        areas[cell] = round(w * h, 4)
    for corner in corners:
        stem = C.CORNERS[corner][3]
        path = os.path.join(a.out_dir, "liberty", f"{C.LIBNAME}_{stem}.lib")
        write(path, libwrite.library(corner, tables, areas, tables["date"]))
        print(f"wrote {path}")
    if len(corners) == len(C.CORNERS):
        path = os.path.join(a.out_dir, "verilog", f"{C.LIBNAME}.v")
        write(path, verilog.verilog(tables))
        print(f"wrote {path}")
    else:
        print(f"no Verilog view: characterised at {','.join(corners)} only (it needs all three corners)")
    path = os.path.join(a.out_dir, "lef", f"{C.LIBNAME}.lef")
    write(path, merged_lef(cells))
    print(f"wrote {path}")
    print(f"make_lib.py: done in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
