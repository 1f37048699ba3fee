#!/usr/bin/env python3
"""The library a user points OpenROAD-flow-scripts at (issue 11): build/views/etchphase_sg13g2/.

  make_views.py [--out build/views/etchphase_sg13g2] [--bin target/release/etchphase]
                [--lib]          also write the committed text views lib/lef/etchphase_sg13g2.lef and
                                 lib/cdl/etchphase_sg13g2.cdl (what `make views` does)
                [--check-lib]    compare the generated LEF and CDL with the committed ones (exit 1)
                [--lib-dir DIR]  compare with DIR/lef, DIR/cdl instead of lib/ (tests: a damaged copy)

The folder mirrors lib/ (so lib/etchphase.mk finds its files the same way in both places):
  etchphase.mk                      the ORFS variables (copy of lib/etchphase.mk)
  lef/etchphase_sg13g2.lef          every cell, SITE AdbSite defined once (CoreSite is the kit's)
  gds/etchphase_sg13g2.gds          every cell (GDS stays in build/, never committed)
  cdl/etchphase_sg13g2.cdl          every cell's hand-written schematic
  liberty/etchphase_{cmos,adiabatic,pcg}_<corner>.lib   typ, slow, fast (copies of lib/liberty)
  verilog/etchphase_{cmos,adiabatic,pcg}.v              read by yosys and iverilog (copies of lib/verilog)
  orfs/*.tcl                        the flow hooks (copies of lib/orfs)
Cells come from a fresh `etchphase cell --all` in <out>/.cells (removed at the end).
Errors: one line naming the cell or file, exit 2 (bad input) or 1 (a check failed).
"""
import argparse
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NAME = "etchphase_sg13g2"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
FAMILIES = ("cmos", "adiabatic", "pcg")
GDS_MERGE = r'''
import sys, klayout.db as db
out, files = sys.argv[1], sys.argv[2:]
lay = db.Layout(); lay.dbu = 0.001
for f in files:
    src = db.Layout(); src.read(f)
    if abs(src.dbu - 0.001) > 1e-12:
        sys.exit(f"{f}: dbu {src.dbu}, not 0.001")
    for c in src.top_cells():
        if lay.has_cell(c.name):
            sys.exit(f"{f}: cell {c.name} twice")
        lay.create_cell(c.name).copy_tree(c)
opt = db.SaveLayoutOptions(); opt.gds2_write_timestamps = False
lay.write(out, opt)
print(len(files), "cells")
'''


class Bad(Exception):
    pass


def fail(msg, code=2):
    print(f"make_views.py: {msg}", file=sys.stderr)
    sys.exit(code)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def macro_body(lef_path, cell):
    with open(lef_path) as f:
        text = f.read()
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", text, re.S | re.M)
    if not m:
        raise Bad(f"{cell}: no MACRO {cell} in {lef_path}")
    site = re.search(r"^\s+SITE (\w+) ;", m.group(0), re.M)
    if not site or site.group(1) not in ("AdbSite", "CoreSite"):
        raise Bad(f"{cell}: MACRO without SITE AdbSite/CoreSite in {lef_path}")
    return m.group(0), site.group(1), text


def site_block(text, site):
    m = re.search(rf"^SITE {site}\n.*?^END {site}\n", text, re.S | re.M)
    return m.group(0) if m else None


def build_lef(cells, cdir):
    parts, adb = [], None
    for c in cells:
        body, site, text = macro_body(os.path.join(cdir, c + ".lef"), c)
        if site == "AdbSite":
            blk = site_block(text, "AdbSite")
            if blk is None:
                raise Bad(f"{c}: uses SITE AdbSite but its LEF does not define it")
            if adb is not None and blk != adb:
                raise Bad(f"{c}: SITE AdbSite differs from the other cells'")
            adb = blk
        parts.append(body)
    head = ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
            f"# {NAME}: every etchphase cell for IHP SG13G2 (double-height AdbSite and single-height\n"
            "# CoreSite cells). Written by flow/views/make_views.py from `etchphase cell --all`; do not edit.\n"
            "# SITE CoreSite is the kit's (sg13g2_tech.lef / sg13g2_stdcell.lef): read that LEF first.\n")
    return head + (adb or "") + "".join(parts) + "END LIBRARY\n"


def build_cdl(cells, cdir):
    out = [f"* {NAME}: every etchphase cell's hand-written schematic (cdl/), concatenated by\n"
           "* flow/views/make_views.py; do not edit.\n"]
    for c in cells:
        with open(os.path.join(cdir, c + ".cdl")) as f:
            t = f.read()
        subs = re.findall(r"^\.SUBCKT (\S+)", t, re.M | re.I)
        if c not in subs:
            raise Bad(f"{c}: no .SUBCKT {c} in {c}.cdl")
        out.append("\n" + t.rstrip() + "\n")
    return "".join(out)


def liberty_cells(path):
    with open(path) as f:
        return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", f.read(), re.M)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "views", NAME))
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--lib", action="store_true")
    ap.add_argument("--check-lib", action="store_true")
    ap.add_argument("--lib-dir")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    if not os.access(a.bin, os.X_OK):
        fail(f"no etchphase executable at {a.bin} (cargo build --release --locked)")
    pyexe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    lib = os.path.join(ROOT, "lib")
    need = [os.path.join(lib, "etchphase.mk")] + sorted(glob.glob(os.path.join(lib, "orfs", "*.tcl")))
    need += [os.path.join(lib, "liberty", f"etchphase_{fam}_{c}.lib") for fam in FAMILIES for c in CORNERS]
    need += [os.path.join(lib, "verilog", f"etchphase_{fam}.v") for fam in FAMILIES]
    for f in need:
        if not os.path.isfile(f):
            fail(f"missing {os.path.relpath(f, ROOT)}")
    if not glob.glob(os.path.join(lib, "orfs", "*.tcl")):
        fail("missing lib/orfs/*.tcl")

    os.makedirs(os.path.dirname(out), exist_ok=True)
    stage = tempfile.mkdtemp(prefix=".views.", dir=os.path.dirname(out))
    try:
        cdir = os.path.join(stage, ".cells")
        p = subprocess.run([a.bin, "cell", "--all", "--out", cdir], capture_output=True, text=True)
        if p.returncode not in (0,):
            raise Bad(f"etchphase cell --all failed (exit {p.returncode}): {p.stderr.strip()[-300:]}")
        with open(os.path.join(cdir, "cells.json")) as f:
            cells = [c["name"] for c in json.load(f)["cells"]]
        lef = build_lef(cells, cdir)
        cdl = build_cdl(cells, cdir)
        write(os.path.join(stage, "lef", NAME + ".lef"), lef)
        write(os.path.join(stage, "cdl", NAME + ".cdl"), cdl)
        os.makedirs(os.path.join(stage, "gds"))
        g = subprocess.run([pyexe, "-c", GDS_MERGE, os.path.join(stage, "gds", NAME + ".gds")]
                           + [os.path.join(cdir, c + ".gds") for c in cells], capture_output=True, text=True)
        if g.returncode != 0:
            raise Bad(f"GDS merge failed: {(g.stderr or g.stdout).strip().splitlines()[-1:]}")
        # Liberty: every timed cell must be a LEF macro; list the macros without a Liberty cell.
        libcells = set()
        for fam in FAMILIES:
            for c in CORNERS:
                src = os.path.join(lib, "liberty", f"etchphase_{fam}_{c}.lib")
                lc = liberty_cells(src)
                missing = [x for x in lc if x not in cells]
                if missing:
                    raise Bad(f"{os.path.relpath(src, ROOT)}: cells {missing} are no etchphase cell")
                libcells |= set(lc)
                os.makedirs(os.path.join(stage, "liberty"), exist_ok=True)
                shutil.copyfile(src, os.path.join(stage, "liberty", os.path.basename(src)))
        os.makedirs(os.path.join(stage, "verilog"))
        for fam in FAMILIES:
            shutil.copyfile(os.path.join(lib, "verilog", f"etchphase_{fam}.v"),
                            os.path.join(stage, "verilog", f"etchphase_{fam}.v"))
        os.makedirs(os.path.join(stage, "orfs"))
        for t in sorted(glob.glob(os.path.join(lib, "orfs", "*.tcl"))):
            shutil.copyfile(t, os.path.join(stage, "orfs", os.path.basename(t)))
        shutil.copyfile(os.path.join(lib, "etchphase.mk"), os.path.join(stage, "etchphase.mk"))
        shutil.rmtree(cdir)
        diffs = []
        for sub, text in (("lef", lef), ("cdl", cdl)):
            committed = os.path.join(os.path.abspath(a.lib_dir) if a.lib_dir else lib, sub, NAME + "." + sub)
            if a.lib:
                if not os.path.isfile(committed) or open(committed).read() != text:
                    write(committed, text)
                    print(f"wrote {os.path.relpath(committed, ROOT)}")
            elif a.check_lib:
                if not os.path.isfile(committed):
                    diffs.append(f"{os.path.relpath(committed, ROOT)} missing")
                elif open(committed).read() != text:
                    diffs.append(f"{os.path.relpath(committed, ROOT)} differs from the regenerated view (make views)")
        if os.path.isdir(out):
            shutil.rmtree(out)
        os.replace(stage, out)
    except Bad as e:
        shutil.rmtree(stage, ignore_errors=True)
        fail(str(e), 1)
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    nolib = [c for c in cells if c not in libcells]
    print(f"{NAME}: {len(cells)} cells in LEF/GDS/CDL, {len(libcells)} in Liberty x {len(CORNERS)} corners; "
          f"without Liberty: {', '.join(nolib) if nolib else 'none'} -> {os.path.relpath(out, os.getcwd())}")
    for d in diffs:
        print(f"ERROR: {d}")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
