#!/usr/bin/env python3
"""Abutment array of the single-height CMOS row cells among kit cells, and its kit DRC (issue 15).

  $PYTHON_EXE cmos_array.py [--bin target/release/etchphase] [--out build/cmos_array]
                            [--fault tests/cases/cmos_abutment/X.toml] [--max-w 80] [--no-drc]

1. `etchphase cell --all` writes every cell's GDS to OUT/cells; the CMOS row cells are the ones
   one CoreSite high (3.78 um, cells.json), so a new CMOS cell joins the array by itself.
2. The rows (each a list of cells abutting left to right, every outline on the 0.48 um grid):
   - every ordered pair of CMOS cells (a == b included) as left-right neighbours: an Eulerian
     circuit of the complete directed graph, cut into rows of at most --max-w um that overlap by one
     cell, so no pair is lost at a row break;
   - for every CMOS cell C: inv_1 C fill_1 C decap_4 C dfrbp_1 C inv_1, i.e. C with each of the
     kit's sg13g2_inv_1, sg13g2_fill_1, sg13g2_decap_4, sg13g2_dfrbp_1 on its left and its right.
   Every row is placed twice, R0 and above it MX (flipped, sharing the VDD rail), and the next R0
   row shares the VSS rail with that MX row: the kit's own row pairs. So every pair is checked in
   both row orientations and every cell also abuts its own mirror image across a rail.
3. The kit cells are the kit's sg13g2_stdcell.gds cells, read from the kit at run time and
   referenced by name (SREF); their definitions in the array are the kit's, shape for shape: every
   layer of each is XOR-ed against the kit library and must be empty (exit 1 otherwise). Our cells
   are our generated GDS, unchanged.
4. The kit's DRC (flow/signoff/kit.py drc: all rules, --no_density) of the array: 0 violations.

--fault applies a planted fault described by a TOML file (tests/cases/cmos_abutment/):
  kind = "overlap", left, right, sites : in the first R0 row where `right` follows `left`,
      `right` and every later cell of that row move `sites` sites left (the cells overlap);
  kind = "alter_kit", cell : one shape of that kit cell's definition in the array is deleted (the
      unaltered-kit-cell check must report it).
[expect] in that file says what the checks must report (read by tests/checks/cmos_abutment.py).

Writes OUT/cmos_array.gds (top cell cmos_array), OUT/summary.json, OUT/drc/. One line per step with
its time. Exit 0 when coverage is complete, the kit cells are unaltered and the kit DRC finds 0;
1 when a check fails; 2 on bad input.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402

KIT_GDS = os.path.join(kit.KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4", "sg13g2_dfrbp_1"]
SITE_W, ROW_H = 480, 3780
TOP = "cmos_array"


class BadInput(Exception):
    pass


def step(t0, msg):
    print(f"[cmos_array] {msg} ({time.time() - t0:.1f} s)", flush=True)


def all_pairs_sequence(n):
    """Every ordered pair (a, b) of 0..n-1, a == b included, once as neighbours (n^2 + 1 entries);
    Hierholzer's algorithm, as src/assembly.rs does for the double-height array."""
    nxt, stack, out = [0] * n, [0], []
    while stack:
        v = stack[-1]
        if nxt[v] < n:
            stack.append(nxt[v])
            nxt[v] += 1
        else:
            out.append(stack.pop())
    return out[::-1]


def outline(layout, cell):
    li = layout.find_layer(189, 4)
    box = cell.bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        raise BadInput(f"cell {cell.name}: no prBoundary (189/4) outline")
    return box


def rows_of(cmos, widths, max_w):
    seq = [cmos[i] for i in all_pairs_sequence(len(cmos))]
    rows, cur, w = [], [], 0
    for c in seq:
        if cur and w + widths[c] > max_w:
            last = cur[-1]
            rows.append(cur)
            cur, w = [last], widths[last]
        cur.append(c)
        w += widths[c]
    if len(cur) > 1:
        rows.append(cur)
    inv, fill, decap, dff = KIT_CELLS
    for c in cmos:
        rows.append([inv, c, fill, c, decap, c, dff, c, inv])
    return rows


def kit_unaltered(out_ly, kit_ly, names):
    """Kit cells in the array whose shapes differ from the kit library's, on any layer."""
    bad = []
    for n in names:
        a, b = out_ly.cell(n), kit_ly.cell(n)
        infos = {out_ly.get_info(li).to_s() for li in out_ly.layer_indexes()} | \
                {kit_ly.get_info(li).to_s() for li in kit_ly.layer_indexes()}
        for s in sorted(infos):
            info = db.LayerInfo.from_string(s)
            ra = db.Region(a.begin_shapes_rec(out_ly.layer(info)))
            rb = db.Region(b.begin_shapes_rec(kit_ly.layer(info)))
            ta = sorted(str(t) for t in a.each_shape(out_ly.layer(info)) if t.is_text())
            tb = sorted(str(t) for t in b.each_shape(kit_ly.layer(info)) if t.is_text())
            if not (ra ^ rb).is_empty() or ta != tb:
                bad.append(f"{n} {s}")
    return bad


def build(a, t0):
    cells_dir = os.path.join(a.out, "cells")
    p = subprocess.run([a.bin, "cell", "--all", "--out", cells_dir], capture_output=True, text=True)
    if p.returncode != 0:
        raise BadInput(f"etchphase cell --all failed (exit {p.returncode}): {p.stderr.strip()[-300:]}")
    with open(os.path.join(cells_dir, "cells.json")) as f:
        cmos = [c["name"] for c in json.load(f)["cells"] if round(c["height_um"] * 1000) == ROW_H]
    if not cmos:
        raise BadInput(f"{cells_dir}/cells.json: no cell is one CoreSite ({ROW_H} nm) high")
    step(t0, f"{len(cmos)} CMOS row cells: {', '.join(cmos)}")

    if not os.path.isfile(KIT_GDS):
        raise BadInput(f"no kit GDS {KIT_GDS}")
    kit_ly = db.Layout()
    kit_ly.read(KIT_GDS)
    ly = db.Layout()
    ly.dbu = 0.001
    for n in KIT_CELLS:
        src = kit_ly.cell(n)
        if src is None:
            raise BadInput(f"{KIT_GDS}: no cell {n}")
        ly.create_cell(n).copy_tree(src)
    for n in cmos:
        if n.startswith("sg13g2_"):
            raise BadInput(f"cell {n}: its name would clash with the kit's cells")
        f = os.path.join(cells_dir, n + ".gds")
        one = db.Layout()
        one.read(f)
        src = one.cell(n)
        if src is None or one.dbu != 0.001:
            raise BadInput(f"{f}: no cell {n} at 1 nm units")
        ly.create_cell(n).copy_tree(src)
    widths = {}
    for n in KIT_CELLS + cmos:
        box = outline(ly, ly.cell(n))
        if box.left != 0 or box.bottom != 0 or box.height() != ROW_H or box.width() % SITE_W:
            raise BadInput(f"cell {n}: outline {box} is not n x {SITE_W} by {ROW_H} nm from the origin")
        widths[n] = box.width()

    rows = rows_of(cmos, widths, a.max_w * 1000)
    fault = a.fault_spec
    top = ly.create_cell(TOP)
    pairs = set()
    faulted = None
    w_max = 0
    for j, r in enumerate(rows):
        for k, orient in enumerate(("R0", "MX")):
            ri = 2 * j + k
            x = 0
            for i, c in enumerate(r):
                if i and fault and fault["kind"] == "overlap" and faulted is None and orient == "R0" \
                        and (r[i - 1], c) == (fault["left"], fault["right"]):
                    x -= fault["sites"] * SITE_W
                    faulted = f"row {ri}: {c} moved {fault['sites']} site(s) into {r[i - 1]}"
                if orient == "R0":
                    t = db.Trans(db.Trans.R0, x, ri * ROW_H)
                else:
                    t = db.Trans(db.Trans.M0, x, (ri + 1) * ROW_H)
                top.insert(db.CellInstArray(ly.cell(c).cell_index(), t))
                if i:
                    pairs.add((r[i - 1], c, orient))
                x += widths[c]
            w_max = max(w_max, x)
    n_rows = 2 * len(rows)
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, w_max, n_rows * ROW_H))

    if fault and fault["kind"] == "overlap" and faulted is None:
        raise BadInput(f"{a.fault}: no row has {fault['right']} right of {fault['left']}")
    if fault and fault["kind"] == "alter_kit":
        n = fault["cell"]
        if n not in KIT_CELLS:
            raise BadInput(f"{a.fault}: {n} is not one of the array's kit cells {KIT_CELLS}")
        li = ly.find_layer(8, 0)
        shapes = ly.cell(n).shapes(li)
        victim = next(iter(shapes.each()))
        faulted = f"{n}: one Metal1 shape deleted ({victim})"
        shapes.erase(victim)

    need = [(l, r, o) for o in ("R0", "MX") for l in cmos for r in cmos]
    need += [(l, r, o) for o in ("R0", "MX") for c in cmos for k in KIT_CELLS for (l, r) in ((k, c), (c, k))]
    missing = [p for p in need if p not in pairs]
    insts = sum(1 for _ in top.each_inst())
    summary = {"cmos_cells": cmos, "kit_cells": KIT_CELLS, "rows": n_rows, "instances": insts,
               "size_um": [w_max / 1000, n_rows * ROW_H / 1000],
               "own_pairs": sum(1 for p in need[:2 * len(cmos) ** 2] if p in pairs),
               "own_pairs_needed": 2 * len(cmos) ** 2,
               "kit_pairs": sum(1 for p in need[2 * len(cmos) ** 2:] if p in pairs),
               "kit_pairs_needed": len(need) - 2 * len(cmos) ** 2,
               "missing_pairs": [" ".join(p) for p in missing], "fault": faulted}
    step(t0, f"{n_rows} rows (R0/MX pairs), {insts} instances, {w_max / 1000:.2f} x {n_rows * ROW_H / 1000:.2f} um; "
             f"{summary['own_pairs']}/{summary['own_pairs_needed']} CMOS-CMOS and "
             f"{summary['kit_pairs']}/{summary['kit_pairs_needed']} CMOS-kit ordered pairs (R0 and MX)"
             + (f"; FAULT {faulted}" if faulted else ""))

    gds = os.path.join(a.out, TOP + ".gds")
    tmp = gds + ".tmp.gds"
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(top.cell_index())
    ly.write(tmp, opt)
    os.replace(tmp, gds)

    # The kit cells as written, read back, against the kit library.
    back = db.Layout()
    back.read(gds)
    altered = kit_unaltered(back, kit_ly, KIT_CELLS)
    summary["kit_cells_altered"] = altered
    step(t0, f"kit cells in {gds} against the kit library: "
             + ("identical on every layer" if not altered else "ALTERED " + "; ".join(altered)))
    return gds, summary


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "cmos_array"))
    ap.add_argument("--fault", help="planted fault (TOML, tests/cases/cmos_abutment/)")
    ap.add_argument("--max-w", type=float, default=80.0, help="row width limit of the CMOS pair rows, um")
    ap.add_argument("--no-drc", action="store_true", help="build and check coverage only")
    a = ap.parse_args()
    t0 = time.time()
    try:
        a.fault_spec = None
        if a.fault:
            try:
                with open(a.fault, "rb") as f:
                    a.fault_spec = tomllib.load(f)["fault"]
            except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
                raise BadInput(f"{a.fault}: not a fault file with a [fault] table ({e})")
            k = a.fault_spec.get("kind")
            keys = {"overlap": ("left", "right", "sites"), "alter_kit": ("cell",)}.get(k)
            if keys is None or any(x not in a.fault_spec for x in keys):
                raise BadInput(f"{a.fault}: [fault] kind must be overlap (left, right, sites) or alter_kit (cell)")
        if not os.path.isfile(a.bin):
            raise BadInput(f"no etchphase binary {a.bin}")
        if os.path.isdir(a.out):
            shutil.rmtree(a.out)
        os.makedirs(a.out)
        gds, summary = build(a, t0)
    except BadInput as e:
        print(f"cmos_array.py: error: {e}", file=sys.stderr)
        return 2
    ok = not summary["missing_pairs"] and not summary["kit_cells_altered"]
    if summary["missing_pairs"]:
        print(f"cmos_array.py: missing pairs: {', '.join(summary['missing_pairs'])}", file=sys.stderr)
    if not a.no_drc:
        counts, secs = kit.drc(gds, TOP, os.path.join(a.out, "drc"))
        n = sum(counts.values())
        rules = ", ".join(f"{k}={v}" for k, v in sorted(counts.items())) or "-"
        summary["drc_violations"] = n
        summary["drc_rules"] = dict(counts)
        summary["drc_s"] = round(secs, 1)
        step(t0, f"kit DRC {n} violation(s) [{rules}] in {secs:.1f} s")
        ok = ok and n == 0
    summary["total_s"] = round(time.time() - t0, 1)
    with open(os.path.join(a.out, "summary.json.tmp"), "w") as f:
        json.dump(summary, f, indent=1)
    os.replace(os.path.join(a.out, "summary.json.tmp"), os.path.join(a.out, "summary.json"))
    print(f"cmos_array: {'OK' if ok else 'FAIL'} in {summary['total_s']} s", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
