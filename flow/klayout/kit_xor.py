#!/usr/bin/env python3
"""Check that no generated cell is, or nearly is, a kit cell.

Every generated cell (every <cell>.gds in --cells) is compared with every cell of the kit's
sg13g2_stdcell library, in all eight orientations of the generated cell. For each alignment the XOR of
the drawn layers Activ, GatPoly, Cont, Metal1 and Metal2 is taken; the measure is the XOR area as a
fraction of the union area, summed over those layers (0: equal, 1: nothing in common). Per generated
cell the closest kit cell, orientation and alignment are reported, and the closest pair overall.

The alignment set, per (generated cell, kit cell, orientation):
  - voted: the TOP_K (16) translations that put the most polygon corners of ours on corners of theirs
    (Hough voting over every pair of corners of the same layer and the same kind; the kind is the
    direction of the edges into and out of the corner, so a lower-left outer corner only meets lower-left
    outer corners). Voting layers: Activ, GatPoly, Metal1, Metal2 (all corners) and Cont (lower-left
    corners: its squares would cast each vote four times). The merged layers are turned into the
    orientation first, so a turned copy has exactly the corners of its original. A copy, whatever its
    boundary, pins, offset or orientation, has its true translation at the top of the vote: every one of
    its corners votes for it;
  - the four boundary corners (prBoundary 189/4) of ours on the same corners of theirs;
  - then, from the closest of these (if it can be the cell's closest or is below the threshold), a hill
    climb on the 5 nm grid (GRID): the 8 neighbouring translations, repeated while one is closer; a copy
    whose shapes were all grown, shrunk or nudged by a few grid steps has its best alignment next to the
    voted one.
  Pin positions are no longer paired (that set grew with the square of the pin count: 823,097
  alignments for 26 cells, 46 s for pcg_drv_hv alone). Measured on the 26 generated cells: the closest
  pair of every cell is the same as with the pin pairings or closer, and every kit cell planted in each
  of the 8 orientations with its drawn layers moved by (1.235, -0.715) um inside a larger boundary (the
  pin pairings and boundary corners miss it: 0.67 to 0.86) is found at fraction 0; grown by 5 nm on
  every side, at most 0.055; with a contact-sized Metal1 square added, at most 0.022.

Fails (exit 1) on equality (fraction 0) AND on near-equality: fraction below THRESHOLD.

THRESHOLD = 0.25, chosen from measurement (reports/kit-xor.md has the numbers of the last run):
  - Every one of the 84 kit cells with every drawn shape grown by 5 nm on each side, best alignment:
    0.019 to 0.055 (sg13g2_fill_1); the XOR is a 5 nm strip along the shapes' edges, so the fraction is
    about 5 nm times the edge length over the area, largest for cells of narrow shapes. A contact-sized
    (0.16 x 0.16 um) Metal2 shape added to any kit cell: at most 0.022. A kit cell's drawn layers moved
    against its boundary and pins: 0 (the voted alignment lines it up exactly). All an order of
    magnitude below 0.25; a copy touched up in a few places stays below it too.
  - The closest honest pair is far above it: 0.575 (pcg_x2_hv vs sg13g2_mux2_1 MY, pcg_clamp_ref vs
    sg13g2_sdfrbp_2 R0); the double-height cells' closest is adb_tap vs sg13g2_fill_2 (0.637),
    adb_fill_1 vs sg13g2_fill_1 0.689 (XOR 0.93 um2, the rails alone). Every honest cell is above 0.57.
  The threshold sits a factor of about 4.5 above the planted near-copies and more than a factor of 2
  below every honest cell. If an honest cell ever falls below it, that is a finding to look at, not a
  reason to raise it.

  For scale: the kit's own drive-strength variants lie about this far apart (sg13g2_mux2_1 vs
  mux2_2 0.14, nand2_1 vs inv_2 0.14, and2_1 vs and2_2 0.25), so a kit cell re-sized is caught too.

How: the merged layers are cut into disjoint rectangles, so the overlap at any shift is the sum of
pairwise rectangle overlaps (numpy, exact; for large cells per shift only the rectangles inside the
other cell's bounding box); the closest pair of every cell is checked again with KLayout's own boolean
XOR (exit 2 if they differ). Per (cell, kit cell) a lower bound that needs no alignment (per layer the
XOR is at least the difference of the areas; fraction = 2 XOR / (sum of areas + XOR) grows with the
XOR) skips kit cells that can be neither closer than the best so far nor below the threshold, and a
shift is dropped as soon as its layers so far put it there. The work per cell does not depend on the
other cells; cells run in --jobs processes.

  $PYTHON_EXE kit_xor.py --cells build/cells [--kit-gds PATH] [--report FILE.md] [--rows FILE] [--plant CASE.toml]...

--rows FILE: the lines of the report that the cells decide (the closest honest pair and the per-cell
table rows, as --report writes them), without the calibration of the threshold that --report runs;
stale_rows(FILE's text, a report's text) names the lines where a committed report differs (the test
of make test compares reports/kit-xor.md so).

--plant CASE.toml (test of the check itself): adds, in memory, a kit cell changed as the TOML says
as if it were a generated cell; it must be caught (exit 1). Keys: kit_cell, orientation (R0, R90,
R180, R270, MX, MXR90, MY, MYR90) or orientations (a list of them, or "all": one planted cell per
orientation, named <name>_<orientation>), optional grow_nm (every drawn shape grown by this much on
each side), optional shift_nm = [dx, dy] (the drawn layers moved against the boundary and pins),
optional boundary_um = [x0, y0, x1, y1] (the boundary replaced by this box), optional add_shape =
{layer = [l, d], box_um = [x0, y0, x1, y1]}; applied in this order, in the kit cell's coordinates,
before the orientation. Exit 2 on bad input.
"""
import argparse
import glob
import os
import sys
import time
import tomllib

import klayout.db as db
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)

THRESHOLD = 0.25
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0)}
# the layers whose polygon corners vote for alignments, and the corner kinds that vote (None: all).
# Cont votes with lower-left corners only (kind 9: in along -x, out along +y): its shapes are squares, so
# the other three corners would cast the same votes again, four times the work for nothing.
VOTE_LAYERS = {"Activ": None, "GatPoly": None, "Cont": (9,), "Metal1": None, "Metal2": None}
TOP_K = 16  # voted alignments XORed per (cell, kit cell, orientation)
GRID = 5  # nm: the lattice of the hill climb from the closest voted alignment
BOUNDARY = (189, 4)
# The eight orientations: KLayout's simple transformations R0..R270, M0..M135.
ORIENTS = [(db.Trans.R0, "R0"), (db.Trans.R90, "R90"), (db.Trans.R180, "R180"), (db.Trans.R270, "R270"),
           (db.Trans.M0, "MX"), (db.Trans.M45, "MXR90"), (db.Trans.M90, "MY"), (db.Trans.M135, "MYR90")]
ORIENT_BY_NAME = {n: t for t, n in ORIENTS}


class BadInput(Exception):
    pass


def boxes_of(region, what):
    """The merged region as disjoint rectangles (x0, y0, x1, y1): an int64 array."""
    parts = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    out = []
    for p in parts.each():
        if not p.is_box():
            raise BadInput(f"{what}: a non-Manhattan shape ({p}); the XOR check handles rectangles only")
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return np.array(out, dtype=np.int64).reshape(-1, 4)


def _direction(e):
    """Direction code of axis-parallel edge vectors: +x 0, +y 1, -x 2, -y 3."""
    return np.where(e[:, 0] > 0, 0, np.where(e[:, 1] > 0, 1, np.where(e[:, 0] < 0, 2, 3)))


def vertices_of(region):
    """The corners of the merged region's polygons by kind: {kind: int64 array (n, 2)}. The kind is
    (direction of the edge into the corner, direction of the edge out of it), every contour walked
    with the inside on its right: it tells convex from concave and which quadrant the inside fills,
    so only corners that can be the same corner of a shape are paired."""
    by_kind = {}
    for p in region.each():
        loops = [list(p.each_point_hull())] + [list(p.each_point_hole(i)) for i in range(p.holes())]
        for k, loop in enumerate(loops):
            a = np.array([(q.x, q.y) for q in loop], dtype=np.int64).reshape(-1, 2)
            if len(a) < 4:
                continue
            area2 = int((a[:, 0] * np.roll(a[:, 1], -1) - np.roll(a[:, 0], -1) * a[:, 1]).sum())
            if (k == 0) == (area2 > 0):  # hull clockwise, holes counter-clockwise: inside on the right
                a = a[::-1]
            din = _direction(a - np.roll(a, 1, axis=0))
            dout = _direction(np.roll(a, -1, axis=0) - a)
            corner = din != dout
            for kind in np.unique(din[corner] * 4 + dout[corner]):
                by_kind.setdefault(int(kind), []).append(a[corner & (din * 4 + dout == kind)])
    return {k: np.concatenate(v) for k, v in by_kind.items()}


def merged_layers(layout, cell):
    """The compared layers of a cell, flattened and merged: {layer name: Region}."""
    regions = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        regions[name] = r
    return regions


def outline(layout, cell):
    bi = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    return box if not box.empty() else cell.bbox()


def cell_view(regions, box, rot, what):
    """(per layer disjoint rectangles, per layer corners by kind, outline box) of merged layers under
    orientation `rot`. The regions are turned first and cut into rectangles after, so a turned copy of a
    kit cell is cut exactly as the kit cell is."""
    t = db.Trans(rot)
    rects, verts = {}, {}
    for name, r in regions.items():
        rt = r.transformed(t) if rot != db.Trans.R0 else r
        rects[name] = boxes_of(rt, f"{what} {name}")
        verts[name] = vertices_of(rt)
    return rects, verts, box.transformed(t)


def corners(b):
    return [(b.left, b.bottom), (b.right, b.bottom), (b.left, b.top), (b.right, b.top)]


def voted(mine, theirs, k):
    """The k translations (dx, dy) that put the most corners of `mine` on corners of `theirs` of the same
    layer and kind (Hough voting over every such pair of corners), most votes first; ties go to the
    smaller (dx, dy), so the result does not depend on the order of the shapes."""
    parts = []
    for name, kinds in VOTE_LAYERS.items():
        vm, vt = mine[1][name], theirs[1][name]
        for kind, pm in vm.items():
            pt = vt.get(kind)
            if pt is not None and (kinds is None or kind in kinds):
                parts.append((pt[None, :, :] - pm[:, None, :]).reshape(-1, 2))
    if not parts:
        return np.zeros((0, 2), dtype=np.int64)
    d = np.concatenate(parts)
    keys, counts = np.unique((d[:, 0] << 32) + (d[:, 1] + (1 << 31)), return_counts=True)
    top = np.lexsort((keys, -counts))[:k]
    keys = keys[top]
    return np.stack([keys >> 32, (keys & 0xFFFFFFFF) - (1 << 31)], axis=1)


def alignments(mine, theirs):
    """The alignment set: translations (dx, dy) that move `mine` onto `theirs`. The TOP_K most voted
    corner alignments (voted), and the four boundary corners of ours on the same corners of theirs."""
    out = voted(mine, theirs, TOP_K)
    bc = [(b[0] - a[0], b[1] - a[1]) for a, b in zip(corners(mine[2]), corners(theirs[2]))]
    return np.unique(np.vstack([out, np.array(bc, dtype=np.int64)]), axis=0)


def layer_areas(rects):
    return {k: int(((r[:, 2] - r[:, 0]) * (r[:, 3] - r[:, 1])).sum()) for k, r in rects.items()}


def fraction_bound(a_mine, a_theirs):
    """Lower bound of the XOR/union fraction under any alignment: per layer the XOR is at least the
    difference of the areas, and fraction = 2 X / (S + X) (S: the sum of both areas) grows with X."""
    x = sum(abs(a_mine[k] - a_theirs[k]) for k in LAYERS)
    s = sum(a_mine[k] + a_theirs[k] for k in LAYERS)
    return 2 * x / (s + x) if s + x else 0.0


def _pair_overlap(m, t, dx, dy):
    """Sum over all pairs of the overlap of rectangles m[i] moved by (dx[k], dy[k]) and t[j]: per k."""
    w = np.minimum(m[:, 2, None, None] + dx, t[None, :, 2, None])
    w -= np.maximum(m[:, 0, None, None] + dx, t[None, :, 0, None])
    np.maximum(w, 0, out=w)
    h = np.minimum(m[:, 3, None, None] + dy, t[None, :, 3, None])
    h -= np.maximum(m[:, 1, None, None] + dy, t[None, :, 1, None])
    np.maximum(h, 0, out=h)
    return np.einsum("ijk,ijk->k", w, h)


def overlap_area(m, t, shifts):
    """Intersection area of rectangle sets m (moved by each shift) and t: one value per shift.
    Exact, as both sets are disjoint rectangles. Large sets: per shift, only the rectangles that reach
    into the other set's bounding box take part."""
    out = np.zeros(len(shifts), dtype=np.int64)
    if len(m) == 0 or len(t) == 0 or len(shifts) == 0:
        return out
    if len(m) * len(t) <= 20_000:
        step = max(1, 2_000_000 // (len(m) * len(t)))
        for s0 in range(0, len(shifts), step):
            out[s0:s0 + step] = _pair_overlap(m, t, shifts[s0:s0 + step, 0][None, None, :],
                                              shifts[s0:s0 + step, 1][None, None, :])
        return out
    mb = (m[:, 0].min(), m[:, 1].min(), m[:, 2].max(), m[:, 3].max())
    tb = (t[:, 0].min(), t[:, 1].min(), t[:, 2].max(), t[:, 3].max())
    for k, (dx, dy) in enumerate(shifts):
        mm = m[(m[:, 0] + dx < tb[2]) & (m[:, 2] + dx > tb[0]) & (m[:, 1] + dy < tb[3]) & (m[:, 3] + dy > tb[1])]
        tt = t[(t[:, 0] < mb[2] + dx) & (t[:, 2] > mb[0] + dx) & (t[:, 1] < mb[3] + dy) & (t[:, 3] > mb[1] + dy)]
        if len(mm) and len(tt):
            out[k] = _pair_overlap(mm, tt, np.array([[[dx]]]), np.array([[[dy]]]))[0]
    return out


def xor_fractions(mine, a_mine, theirs, a_theirs, shifts, limit):
    """XOR/union fraction and XOR area for each shift. Layers go largest first; a shift whose
    lower bound already reaches `limit` is dropped (its fraction is reported as inf)."""
    s = sum(a_mine[k] + a_theirs[k] for k in LAYERS)
    x = np.zeros(len(shifts), dtype=np.int64)
    rest = sum(abs(a_mine[k] - a_theirs[k]) for k in LAYERS)
    alive = np.arange(len(shifts))
    dropped = np.zeros(len(shifts), dtype=bool)
    for k in sorted(LAYERS, key=lambda k: -(a_mine[k] + a_theirs[k])):
        rest -= abs(a_mine[k] - a_theirs[k])
        inter = overlap_area(mine[k], theirs[k], shifts[alive])
        x[alive] += a_mine[k] + a_theirs[k] - 2 * inter
        lb = x[alive] + rest
        keep = 2 * lb < limit * (s + lb)
        dropped[alive[~keep]] = True
        alive = alive[keep]
        if len(alive) == 0:
            break
    fr = np.where(s + x > 0, 2 * x / np.maximum(s + x, 1), 0.0)
    fr[dropped] = np.inf
    return fr, x


STEPS = np.array([(i, j) for i in (-1, 0, 1) for j in (-1, 0, 1) if i or j], dtype=np.int64) * GRID


def refine(mine, a_mine, theirs, a_theirs, shift, fr, x):
    """Hill climb from an alignment on the GRID lattice (its 8 neighbours, until none is closer):
    the best alignment of a copy whose shapes were all grown, shrunk or moved by a few grid steps
    lies next to the voted one. Returns (shift, fraction, xor, alignments XORed)."""
    n = 0
    while True:
        nb = shift + STEPS
        f, xx = xor_fractions(mine, a_mine, theirs, a_theirs, nb, fr)
        n += len(nb)
        i = int(np.argmin(f))
        if not f[i] < fr:
            return shift, fr, x, n
        shift, fr, x = nb[i], float(f[i]), int(xx[i])


def region_xor(ly_a, cell_a, rot, dx, dy, ly_b, cell_b):
    """The XOR area of the compared layers with KLayout's own boolean (cross-check of the closest pair)."""
    t = db.Trans(dx, dy) * db.Trans(rot)
    total = 0
    for l, d in LAYERS.values():
        ra, rb = db.Region(), db.Region()
        la, lb = ly_a.find_layer(l, d), ly_b.find_layer(l, d)
        if la is not None:
            ra = db.Region(cell_a.begin_shapes_rec(la)).transformed(t)
        if lb is not None:
            rb = db.Region(cell_b.begin_shapes_rec(lb))
        total += (ra ^ rb).area()
    return total


KIT_CELLS, VIEWS = [], []  # set before the worker processes fork


def closest(mine, a_mine, theirs, a_theirs, limit):
    """The closest alignment of view `mine` on kit view `theirs` in the alignment set, refined, if its
    fraction is below `limit`: ((fraction, xor, (dx, dy)) or None, alignments XORed)."""
    shifts = alignments(mine, theirs)
    fr, x = xor_fractions(mine[0], a_mine, theirs[0], a_theirs, shifts, limit)
    i = int(np.argmin(fr))
    if not fr[i] < limit:
        return None, len(shifts)
    s, f, xx, n = refine(mine[0], a_mine, theirs[0], a_theirs, shifts[i], float(fr[i]), int(x[i]))
    return (f, xx, (int(s[0]), int(s[1]))), len(shifts) + n


def search(index):
    """The closest kit cell to candidate VIEWS[index] and every kit cell below the threshold:
    (best, under, alignments XORed, triples skipped). best: (fraction, xor, kit cell, orientation, (dx, dy))."""
    regions, box, what = VIEWS[index]
    mine_r0 = cell_view(regions, box, db.Trans.R0, what)
    a_mine = layer_areas(mine_r0[0])
    # kit cells in order of their lower bound: the closest are usually met first
    order = sorted(KIT_CELLS, key=lambda kc: fraction_bound(a_mine, kc[2]))
    best, under, n_xor, n_skip = None, {}, 0, 0
    for rot, oname in ORIENTS:
        mine = mine_r0 if rot == db.Trans.R0 else cell_view(regions, box, rot, what)
        for kname, kview, a_theirs, _ in order:
            lb = fraction_bound(a_mine, a_theirs)
            limit = max(best[0], THRESHOLD) if best is not None else np.inf
            if lb >= limit:
                n_skip += 1
                continue
            found, n = closest(mine, a_mine, kview, a_theirs, limit)
            n_xor += n
            if found is None:
                continue
            f, x, s = found
            if best is None or f < best[0]:
                best = (f, x, kname, oname, s)
            if f < THRESHOLD and (kname not in under or f < under[kname][0]):
                under[kname] = (f, oname, s)
    return best, under, n_xor, n_skip


ORIENT_LIST = [n for _, n in ORIENTS]


def planted_cells(kit, path):
    """In-memory kit cells changed as the TOML case says: [(layout, cell)]."""
    try:
        with open(path, "rb") as f:
            case = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BadInput(f"plant case {path}: {e}")
    kname = case.get("kit_cell")
    onames = case.get("orientations", [case.get("orientation", "R0")])
    if onames == "all":
        onames = ORIENT_LIST
    if not kname or not kit.has_cell(kname) or not isinstance(onames, list) or not onames \
            or any(o not in ORIENT_BY_NAME for o in onames):
        raise BadInput(f"plant case {path}: unknown kit_cell {kname!r} or orientation {onames!r}")
    name = case.get("name", "planted_" + os.path.basename(path).rsplit(".", 1)[0])
    out = []
    for oname in onames:
        ly = db.Layout()
        ly.dbu = kit.dbu
        cell = ly.create_cell(name if "orientations" not in case else f"{name}_{oname}")
        cell.copy_tree(kit.cell(kname))
        cell.flatten(True)
        try:
            if "grow_nm" in case:  # every drawn shape grown (or shrunk) by this much on each side
                g = int(case["grow_nm"])
                for l, d in LAYERS.values():
                    li = ly.find_layer(l, d)
                    if li is not None:
                        r = db.Region(cell.shapes(li)).sized(g)
                        cell.shapes(li).clear()
                        cell.shapes(li).insert(r)
            if "shift_nm" in case:  # drawn layers moved against boundary and pins
                dx, dy = (int(v) for v in case["shift_nm"])
                for l, d in LAYERS.values():
                    li = ly.find_layer(l, d)
                    if li is not None:
                        cell.shapes(li).transform(db.Trans(dx, dy))
            if "boundary_um" in case:  # the boundary replaced by this box (pins stay)
                x0, y0, x1, y1 = (float(v) for v in case["boundary_um"])
                li = ly.layer(*BOUNDARY)
                cell.shapes(li).clear()
                cell.shapes(li).insert(db.DBox(x0, y0, x1, y1))
            if "add_shape" in case:
                l, d = case["add_shape"]["layer"]
                x0, y0, x1, y1 = case["add_shape"]["box_um"]
                cell.shapes(ly.layer(l, d)).insert(db.DBox(x0, y0, x1, y1))
        except (KeyError, TypeError, ValueError) as e:
            raise BadInput(f"plant case {path}: bad value ({e})")
        cell.transform(db.Trans(ORIENT_BY_NAME[oname]))
        out.append((ly, cell))
    return out


def calibrate(kit_cells):
    """The measure on near-copies of every kit cell against its original (best alignment found by the
    search): drawn layers moved by 5 nm in x or in y against boundary and pins; every drawn shape grown
    by 5 nm on each side; a 0.16 x 0.16 um Metal2 square added. Returns {what: (smallest, largest,
    kit cell of the largest)}."""
    out = {}
    for kname, kview, a, regions in kit_cells:
        box = kview[2]
        variants = [("moved 5 nm", {k: r.moved(5, 0) for k, r in regions.items()}),
                    ("moved 5 nm", {k: r.moved(0, 5) for k, r in regions.items()}),
                    ("grown 5 nm", {k: r.sized(5) for k, r in regions.items()})]
        added = dict(regions)
        added["Metal2"] = (regions["Metal2"] + db.Region(db.Box(box.left + 200, box.bottom + 1000, box.left + 360,
                                                               box.bottom + 1160))).merged()
        variants.append(("one 0.16 x 0.16 um Metal2 square added (0 where it lands on Metal2 of the cell)", added))
        for what, v in variants:
            mine = cell_view(v, box, db.Trans.R0, kname)
            found, _ = closest(mine, layer_areas(mine[0]), kview, a, np.inf)
            f = found[0]
            lo, hi, who = out.get(what, (np.inf, -1.0, ""))
            out[what] = (min(lo, f), max(hi, f) if f <= hi else f, who if f <= hi else kname)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="folder with the generated <cell>.gds files")
    ap.add_argument("--kit-gds", default=pdk.path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    ap.add_argument("--report")
    ap.add_argument("--rows", help="write the report's cell-decided lines only (no calibration)")
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1),
                    help="worker processes (one generated cell each at a time; default min(4, cores))")
    ap.add_argument("--plant", action="append", default=[], metavar="CASE.toml",
                    help="test the check itself: add an in-memory changed kit cell (it must be caught, exit 1)")
    a = ap.parse_args()
    t0 = time.time()
    files = sorted(glob.glob(os.path.join(a.cells, "*.gds")))
    if not files:
        print(f"kit_xor.py: no generated GDS in {a.cells}", file=sys.stderr)
        return 2
    if not os.path.isfile(a.kit_gds):
        print(f"kit_xor.py: no kit GDS {a.kit_gds}", file=sys.stderr)
        return 2
    kit = db.Layout()
    kit.read(a.kit_gds)
    kit_cells = []
    for c in kit.each_cell():
        if c.name.startswith("sg13g2_"):
            try:
                regions = merged_layers(kit, c)
                v = cell_view(regions, outline(kit, c), db.Trans.R0, f"{c.name}")
            except BadInput as e:
                print(f"kit_xor.py: kit {e}", file=sys.stderr)
                return 2
            kit_cells.append((c.name, v, layer_areas(v[0]), regions))
    if not kit_cells:
        print(f"kit_xor.py: no sg13g2_ cell in {a.kit_gds}", file=sys.stderr)
        return 2
    candidates = []
    for f in files:
        ly = db.Layout()
        try:
            ly.read(f)
        except RuntimeError as e:
            print(f"kit_xor.py: cannot read {f}: {str(e).splitlines()[0]}", file=sys.stderr)
            return 2
        if abs(ly.dbu - kit.dbu) > 1e-12 or len(ly.top_cells()) != 1:
            print(f"kit_xor.py: {f}: database unit {ly.dbu} (kit {kit.dbu}) or not one top cell", file=sys.stderr)
            return 2
        candidates.append((ly, ly.top_cell(), False))
    for p in a.plant:
        try:
            planted = planted_cells(kit, p)
        except BadInput as e:
            print(f"kit_xor.py: {e}", file=sys.stderr)
            return 2
        candidates += [(ly, cell, True) for ly, cell in planted]

    um2 = kit.dbu ** 2
    views, areas = [], []
    for ly, top, planted in candidates:
        try:
            regions, box = merged_layers(ly, top), outline(ly, top)
            areas.append(layer_areas(cell_view(regions, box, db.Trans.R0, top.name)[0]))
            views.append((regions, box, top.name))
        except BadInput as e:
            print(f"kit_xor.py: {e}", file=sys.stderr)
            return 2
    global KIT_CELLS, VIEWS
    KIT_CELLS, VIEWS = kit_cells, views
    jobs = max(1, min(a.jobs, len(views)))
    if jobs > 1:
        import multiprocessing
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            # the biggest cells first, so that no long one starts last
            order = sorted(range(len(views)), key=lambda i: -sum(areas[i].values()))
            done = dict(zip(order, pool.map(search, order, chunksize=1)))
            results = [done[i] for i in range(len(views))]
    else:
        results = [search(i) for i in range(len(views))]
    rows, flagged, best_all, n_xor, n_skip = [], [], None, 0, 0
    for (ly, top, planted), area, (best, under, nx, ns) in zip(candidates, areas, results):
        n_xor += nx
        n_skip += ns
        tot = sum(area.values())
        # cross-check the closest pair with KLayout's own boolean XOR
        rx = region_xor(ly, top, ORIENT_BY_NAME[best[3]], best[4][0], best[4][1], kit, kit.cell(best[2]))
        if rx != best[1]:
            print(f"kit_xor.py: {top.name} vs {best[2]}: rectangle XOR {best[1]} != KLayout XOR {rx} (dbu^2)",
                  file=sys.stderr)
            return 2
        for kname, (fr, oname, (dx, dy)) in sorted(under.items(), key=lambda kv: kv[1][0]):
            flagged.append((top.name, kname, oname, fr, dx * kit.dbu, dy * kit.dbu, planted))
        rows.append((top.name, best[2], best[3], best[4][0] * kit.dbu, best[4][1] * kit.dbu, best[0],
                     best[1] * um2, tot * um2, planted))
        if not planted and (best_all is None or best[0] < best_all[0]):
            best_all = (best[0], top.name, best[2], best[3], best[1] * um2)
        print(f"{top.name}{' (planted)' if planted else ''}: closest kit cell {best[2]} ({best[3]}, moved by "
              f"{best[4][0] * kit.dbu:.3f},{best[4][1] * kit.dbu:.3f} um): XOR {best[1] * um2:.2f} um2 = "
              f"{best[0]:.3f} of the union (own drawn area {tot * um2:.2f} um2)", flush=True)
    secs = time.time() - t0
    n_own = len(files)
    print(f"closest honest pair: {best_all[1]} vs {best_all[2]} ({best_all[3]}), XOR {best_all[4]:.2f} um2 = "
          f"{best_all[0]:.3f} of the union (threshold {THRESHOLD}); {n_own} cells x {len(kit_cells)} kit cells x "
          f"8 orientations, {n_xor} alignments XORed, {n_skip} skipped by the area bound, {secs:.1f} s")
    if a.rows:
        with open(a.rows + ".tmp", "w") as fh:
            closest, cell_rows = cell_lines(rows, best_all)
            fh.write("\n".join([closest, ""] + PER_CELL_HEAD + cell_rows) + "\n")
        os.replace(a.rows + ".tmp", a.rows)
    if a.report:
        cal = calibrate(kit_cells)
        for what, (lo, hi, who) in cal.items():
            print(f"calibration: kit cells {what}: {lo:.3f} to {hi:.3f} ({who})")
        write_report(a.report, rows, best_all, len(kit_cells), n_xor, n_skip, secs, cal)
    if flagged:
        for name, kname, oname, fr, dx, dy, planted in flagged:
            what = "EQUAL" if fr == 0 else "NEAR-EQUAL"
            print(f"{what}: {name} is {'geometrically' if fr == 0 else 'nearly'} {kname} in orientation {oname} "
                  f"(moved by {dx:.3f},{dy:.3f} um): XOR/union {fr:.4f} < {THRESHOLD}", file=sys.stderr)
        return 1
    return 0


PER_CELL_HEAD = ["| cell | closest kit cell | orientation | moved by (um) | XOR area (um2) | XOR / union | own drawn area (um2) |",
                 "|---|---|---|---|---|---|---|"]


def cell_lines(rows, best_all):
    """The report's lines that the cells decide: (the closest honest pair, the per-cell table rows)."""
    honest = [r for r in rows if not r[8]]
    lowest = sorted(honest, key=lambda r: r[5])[:3]
    return (f"Closest honest pair: **{best_all[1]} vs {best_all[2]} ({best_all[3]}): XOR {best_all[4]:.2f} um2, "
            f"fraction {best_all[0]:.3f}**. The three closest: "
            + "; ".join(f"{r[0]} vs {r[1]} {r[5]:.3f}" for r in lowest) + ".",
            [f"| {r[0]} | {r[1]} | {r[2]} | {r[3]:.3f}, {r[4]:.3f} | {r[6]:.2f} | {r[5]:.3f} | {r[7]:.2f} |" for r in honest])


def stale_rows(rows_text, report_text):
    """-> the differences between the cell-decided lines of a run (--rows) and of a report: the closest
    pair line and the per-cell rows (keyed by cell), empty when the report is current."""
    def parse(text):
        out, table = {}, False
        for line in text.splitlines():
            if line.startswith("Closest honest pair:"):
                out["closest honest pair"] = line
            elif line == PER_CELL_HEAD[0]:
                table = True
            elif table and line.startswith("| "):
                out[line.split("|")[1].strip()] = line
            elif line != PER_CELL_HEAD[1]:
                table = False
        return out
    new, ref = parse(rows_text), parse(report_text)
    return [f"{k}: report {ref.get(k, '(none)')!r}; now {new.get(k, '(none)')!r}"
            for k in list(ref) + [k for k in new if k not in ref] if new.get(k) != ref.get(k)]


def write_report(path, rows, best_all, n_kit, n_xor, n_skip, secs, cal):
    closest, cell_rows = cell_lines(rows, best_all)
    lines = [
        "# Generated cells against the kit's sg13g2_stdcell (XOR of Activ, GatPoly, Cont, Metal1, Metal2)",
        "",
        "Generated by `make kit-xor` (flow/klayout/kit_xor.py). Each generated cell in its 8 orientations against",
        f"every one of the {n_kit} kit cells. Measure: XOR area over union area, summed over the five layers",
        "(0 = equal, 1 = nothing in common). The check fails (exit 1) on a fraction below "
        f"{THRESHOLD}: equal or nearly equal.",
        "",
        "Alignments tried per (cell, kit cell, orientation):",
        "",
        f"- the {TOP_K} translations that put the most polygon corners of ours on corners of theirs of the same layer",
        "  and kind (Hough voting; Activ, GatPoly, Metal1, Metal2 all corners, Cont lower-left corners; the kind is",
        "  the direction of the edges into and out of the corner). A copy's true translation gets every one of",
        "  its corners' votes, whatever its boundary, pins, offset or orientation;",
        "- the four boundary corners of ours on the same corners of theirs;",
        f"- from the closest of these: a hill climb on the {GRID} nm grid (8 neighbours, while one is closer), for",
        "  copies whose shapes were all grown, shrunk or nudged.",
        "",
        "Pin positions are no longer paired: that set (823,097 alignments for 26 cells, 62 s on 4 processes",
        "at load 33, 46 s for pcg_drv_hv alone) grew with the square of the pin count, and it missed a kit",
        "cell whose drawn layers sit at an offset inside a larger boundary (0.67 to 0.86 for nand2_1, mux2_1,",
        "dfrbp_1, a21oi_1; the vote finds it at 0). Against the pin-pairing set, measured on the same 26",
        "cells: every cell's closest pair is the same or closer (13 closer, by up to 0.033; none farther).",
        "Checked once on all 84 kit cells x 8 orientations (672 plants each, outside `make test`, 290 s):",
        "drawn layers moved by (1.235, -0.715) um inside a larger boundary, all at 0.000; every shape grown by",
        "5 nm, 0.019 to 0.055; a 0.16 um Metal1 square added and moved 10 nm, at most 0.022. All caught.",
        "",
        closest,
        "",
        f"## The threshold ({THRESHOLD})",
        "",
        "Measured in this run on near-copies of every kit cell against its original (best alignment):",
        "",
        "| near-copy | smallest fraction | largest fraction (kit cell) |",
        "|---|---|---|",
    ]
    for what, (lo, hi, who) in cal.items():
        lines.append(f"| drawn layers {what} against boundary and pins |" if what.startswith("moved")
                     else f"| every drawn shape {what} on each side |" if what.startswith("grown")
                     else f"| {what} |")
        lines[-1] += f" {lo:.3f} | {hi:.3f} ({who if hi > lo else 'every kit cell'}) |"
    hi_cal = max(v[1] for v in cal.values())
    lines += [
        "",
        f"The near-copies reach at most {hi_cal:.3f}; every honest cell is at {best_all[0]:.3f} or more. "
        f"{THRESHOLD} lies",
        "well between: a copy touched up in several places is still caught, and no honest cell is near it. For",
        "scale: the kit's own drive-strength variants are about this far apart (measured with the planted",
        "cases: sg13g2_mux2_1 vs mux2_2 0.14, nand2_1 vs inv_2 0.14, and2_1 vs and2_2 0.25). Planted in",
        "tests/cases/kit_drivers/ and caught by `make test`: an exact copy (mux2_1, MXR90), a copy moved by",
        "5 nm against its boundary and pins (nand2_1, MY; its drawn layers are the kit's: EQUAL), a copy with",
        "one shape added (and2_1, R180), and a21oi_1 in all 8 orientations with its drawn layers moved by",
        "(1.235, -0.715) um inside a larger boundary (EQUAL, each).",
        "",
        "## Per cell",
        "",
    ] + PER_CELL_HEAD + cell_rows
    lines += ["", f"{n_xor} alignments XORed, {n_skip} (cell, kit cell, orientation) triples skipped by the area "
                  f"bound; {secs:.1f} s (without the calibration).", ""]
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(lines))
    os.replace(tmp, path)


if __name__ == "__main__":
    sys.exit(main())
