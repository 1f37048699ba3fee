#!/usr/bin/env python3
"""Check that no generated cell is geometrically a kit cell.

For every generated cell and every cell of the kit's sg13g2_stdcell, in all eight orientations of
the generated cell, both aligned with their outline's lower-left corner at the origin: XOR the
Activ, GatPoly and Metal1 drawings and sum the XOR areas. Reports, per generated cell, the kit
cell and orientation that differ least, and the least-different pair overall. Exit 1 if any pair
is equal on all three layers (XOR area zero), 2 on bad input.

  $PYTHON_EXE kit_xor.py --cells build/cells [--kit-gds PATH] [--report FILE.md]
"""
import argparse
import glob
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)
# The eight orientations: KLayout's simple transformations R0..R270, M0..M135.
ORIENTS = [(db.Trans.R0, "R0"), (db.Trans.R90, "R90"), (db.Trans.R180, "R180"), (db.Trans.R270, "R270"),
           (db.Trans.M0, "MX"), (db.Trans.M45, "MXR90"), (db.Trans.M90, "MY"), (db.Trans.M135, "MYR90")]


def regions(layout, cell):
    """Flattened regions of the compared layers and the cell outline's box."""
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        out[name] = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name].merge()
    bi = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    return out, box


def aligned(regs, box, rot):
    """Apply an orientation, then move the outline's lower-left corner to the origin."""
    t = db.Trans(rot)  # a copy of the orientation constant
    b = box.transformed(t)
    shift = db.Trans(-b.left, -b.bottom)
    return {k: r.transformed(t).transformed(shift) for k, r in regs.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="folder with the generated <cell>.gds files")
    ap.add_argument("--kit-gds", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    ap.add_argument("--report")
    ap.add_argument("--plant-kit-copy", metavar="KITCELL:ORIENT",
                    help="test the check itself: add an in-memory copy of a kit cell in that orientation "
                         "as if it were a generated cell (it must be reported equal, exit 1)")
    a = ap.parse_args()
    files = sorted(glob.glob(os.path.join(a.cells, "*.gds")))
    if not files or not os.path.isfile(a.kit_gds):
        print(f"kit_xor.py: no generated GDS in {a.cells} or no kit GDS {a.kit_gds}", file=sys.stderr)
        return 2
    kit = db.Layout()
    kit.read(a.kit_gds)
    kit_cells = []
    for c in kit.each_cell():
        if c.name.startswith("sg13g2_"):
            regs, box = regions(kit, c)
            kit_cells.append((c.name, aligned(regs, box, db.Trans.R0)))
    candidates = []
    for f in files:
        ly = db.Layout()
        ly.read(f)
        candidates.append((ly, ly.top_cell()))
    if a.plant_kit_copy:
        kname, oname = a.plant_kit_copy.split(":")
        rot = dict((n, t) for t, n in ORIENTS)[oname]
        ly = db.Layout()
        ly.dbu = kit.dbu
        planted = ly.create_cell("planted_" + kname)
        planted.copy_tree(kit.cell(kname))
        planted.transform(db.Trans(rot))
        candidates.append((ly, planted))
    rows, equal, best_all = [], [], None
    for ly, top in candidates:
        regs, box = regions(ly, top)
        best = None
        for rot, oname in ORIENTS:
            mine = aligned(regs, box, rot)
            for kname, kr in kit_cells:
                area = 0
                for k in LAYERS:
                    area += (mine[k] ^ kr[k]).area()
                if area == 0:
                    equal.append((top.name, kname, oname))
                if best is None or area < best[0]:
                    best = (area, kname, oname)
        tot = sum(r.area() for r in regs.values())
        rows.append((top.name, best[1], best[2], best[0] * ly.dbu ** 2, tot * ly.dbu ** 2))
        if best_all is None or best[0] < best_all[3] / ly.dbu ** 2:
            best_all = (top.name, best[1], best[2], best[0] * ly.dbu ** 2)
        print(f"{top.name}: least different from {best[1]} ({best[2]}): XOR area {best[0] * ly.dbu ** 2:.2f} um2 "
              f"(own Activ+GatPoly+Metal1 area {tot * ly.dbu ** 2:.2f} um2)", flush=True)
    print(f"least-different pair overall: {best_all[0]} vs {best_all[1]} ({best_all[2]}), XOR area {best_all[3]:.2f} um2; "
          f"{len(files)} cells x {len(kit_cells)} kit cells x 8 orientations")
    if a.report:
        with open(a.report, "w") as fh:
            fh.write("# Generated cells against the kit's sg13g2_stdcell (XOR of Activ, GatPoly, Metal1)\n\n")
            fh.write("Each generated cell in its 8 orientations against every kit cell, outlines aligned at the origin.\n\n")
            fh.write("| cell | least-different kit cell | orientation | XOR area (um2) | own area on the 3 layers (um2) |\n|---|---|---|---|---|\n")
            for r in rows:
                fh.write(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]:.2f} | {r[4]:.2f} |\n")
    if equal:
        for e in equal:
            print(f"EQUAL: {e[0]} is geometrically {e[1]} in orientation {e[2]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
