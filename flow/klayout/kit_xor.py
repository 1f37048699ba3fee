#!/usr/bin/env python3
"""Check that no generated cell is, or nearly is, a kit cell.

Every generated cell (every <cell>.gds in --cells) is compared with every cell of the kit's
sg13g2_stdcell library, in all eight orientations of the generated cell, under every alignment
that could line a copy up with its original:
  - the boundaries (prBoundary 189/4): each of the four corners of ours on the same corner of theirs;
  - every pin position: each pairing of a pin shape's reference point of ours (the centre of a
    <metal>/2 pin box) with one of theirs.
For each alignment the XOR of the drawn layers Activ, GatPoly, Cont, Metal1 and Metal2 is taken; the
measure is the XOR area as a fraction of the union area, summed over those layers (0: equal,
1: nothing in common). Per generated cell the closest kit cell, orientation and alignment are
reported, and the closest pair overall.

Fails (exit 1) on equality (fraction 0) AND on near-equality: fraction below THRESHOLD.

THRESHOLD = 0.25, chosen from measurement (reports/kit-xor.md has the numbers of the last run):
  - Every one of the 84 kit cells with its drawn layers moved by one 5 nm grid step (x or y) against
    its boundary and pins, best alignment: 0.004 (sg13g2_fill_8) to 0.036 (sg13g2_fill_1); the XOR is a
    5 nm strip along the shapes' edges, so the fraction is about 5 nm times the edge length over the
    area, largest for cells of narrow shapes. A contact-sized (0.16 x 0.16 um) shape added to any kit
    cell: at most 0.022. Both an order of magnitude below 0.25; a copy touched up in a few places
    stays below it too.
  - The closest honest pair is far above it: 0.575 (pcg_clamp_ref vs sg13g2_sdfrbp_2 R0); the
    double-height cells' closest is adb_tap vs sg13g2_fill_2 (0.637), adb_fill_1 vs sg13g2_fill_1 0.689
    (XOR 0.93 um2, the rails alone). Every honest cell is above 0.57.
  The threshold sits a factor of about 7 above the planted near-copies and more than a factor of 2
  below every honest cell. If an honest cell ever falls below it, that is a finding to look at, not a
  reason to raise it.

  For scale: the kit's own drive-strength variants lie about this far apart (sg13g2_mux2_1 vs
  mux2_2 0.14, nand2_1 vs inv_2 0.16, and2_1 vs and2_2 0.25), so a kit cell re-sized is caught too.

How: the merged layers are cut into disjoint rectangles, so the overlap at any shift is the sum of
pairwise rectangle overlaps (numpy, exact, all shifts of a pair at once); the closest pair of every
cell is checked again with KLayout's own boolean XOR (exit 2 if they differ). Per (cell, kit cell)
a lower bound that needs no alignment (per layer the XOR is at least the difference of the areas)
skips kit cells that can be neither closer than the best so far nor below the threshold, and a
shift is dropped as soon as its layers so far put it there. Cells run in --jobs processes.

  $PYTHON_EXE kit_xor.py --cells build/cells [--kit-gds PATH] [--report FILE.md] [--plant CASE.toml]...

--plant CASE.toml (test of the check itself): adds, in memory, a kit cell changed as the TOML says
as if it were a generated cell; it must be caught (exit 1). Keys: kit_cell, orientation (R0, R90,
R180, R270, MX, MXR90, MY, MYR90), optional shift_nm = [dx, dy] (the drawn layers moved against the
boundary and pins), optional add_shape = {layer = [l, d], box_um = [x0, y0, x1, y1]}.
Exit 2 on bad input.
"""
import argparse
import glob
import os
import sys
import time
import tomllib

import klayout.db as db
import numpy as np

THRESHOLD = 0.25
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0)}
PIN_LAYERS = [(8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2), (134, 2)]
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


def cell_view(layout, cell):
    """(per layer disjoint rectangles, pin reference points, outline box) of a cell, flattened."""
    rects = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        rects[name] = boxes_of(r, f"{cell.name} {name}")
    pins = []
    for l, d in PIN_LAYERS:
        li = layout.find_layer(l, d)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            if not b.empty():
                pins.append(b.center())
            it.next()
    bi = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    return rects, pins, box


def transform_rects(r, t):
    """Rectangles under a simple transformation (orientation and displacement)."""
    if len(r) == 0:
        return r
    out = np.empty_like(r)
    for i, (x0, y0, x1, y1) in enumerate(r):
        b = db.Box(int(x0), int(y0), int(x1), int(y1)).transformed(t)
        out[i] = (b.left, b.bottom, b.right, b.top)
    return out


def oriented(view, rot):
    rects, pins, box = view
    t = db.Trans(rot)
    return {k: transform_rects(r, t) for k, r in rects.items()}, [t * p for p in pins], box.transformed(t)


def corners(b):
    return [db.Point(b.left, b.bottom), db.Point(b.right, b.bottom), db.Point(b.left, b.top), db.Point(b.right, b.top)]


def alignments(mine, theirs):
    """Translations (dx, dy) that move `mine` onto `theirs`: corners on corners, pins on pins."""
    out = set()
    for a, b in zip(corners(mine[2]), corners(theirs[2])):
        out.add((b.x - a.x, b.y - a.y))
    for p in mine[1]:
        for q in theirs[1]:
            out.add((q.x - p.x, q.y - p.y))
    return np.array(sorted(out), dtype=np.int64).reshape(-1, 2)


def layer_areas(rects):
    return {k: int(((r[:, 2] - r[:, 0]) * (r[:, 3] - r[:, 1])).sum()) for k, r in rects.items()}


def fraction_bound(a_mine, a_theirs):
    """Lower bound of the XOR/union fraction under any alignment: per layer the XOR is at least the
    difference of the areas, and fraction = 2 X / (S + X) (S: the sum of both areas) grows with X."""
    x = sum(abs(a_mine[k] - a_theirs[k]) for k in LAYERS)
    s = sum(a_mine[k] + a_theirs[k] for k in LAYERS)
    return 2 * x / (s + x) if s + x else 0.0


def overlap_area(m, t, shifts):
    """Intersection area of rectangle sets m (moved by each shift) and t: one value per shift.
    Exact, as both sets are disjoint rectangles."""
    out = np.zeros(len(shifts), dtype=np.int64)
    if len(m) == 0 or len(t) == 0:
        return out
    step = max(1, 2_000_000 // (len(m) * len(t)))
    mx0, my0, mx1, my1 = (m[:, i, None, None] for i in range(4))
    tx0, ty0, tx1, ty1 = (t[None, :, i, None] for i in range(4))
    for s0 in range(0, len(shifts), step):
        dx = shifts[s0:s0 + step, 0][None, None, :]
        dy = shifts[s0:s0 + step, 1][None, None, :]
        w = np.minimum(mx1 + dx, tx1)
        w -= np.maximum(mx0 + dx, tx0)
        np.maximum(w, 0, out=w)
        h = np.minimum(my1 + dy, ty1)
        h -= np.maximum(my0 + dy, ty0)
        np.maximum(h, 0, out=h)
        out[s0:s0 + step] = np.einsum("ijk,ijk->k", w, h)
    return out


def xor_fractions(mine, a_mine, theirs, a_theirs, shifts, limit):
    """XOR/union fraction and XOR area for each shift. Layers go largest first; a shift whose
    lower bound already reaches `limit` is dropped (its fraction is reported as the bound, >= limit)."""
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


def search(index):
    """The closest kit cell to candidate VIEWS[index] and every kit cell below the threshold:
    (best, under, alignments XORed, triples skipped). best: (fraction, xor, kit cell, orientation, (dx, dy))."""
    view = VIEWS[index]
    a_mine = layer_areas(view[0])
    # kit cells in order of their lower bound: the closest are usually met first
    order = sorted(KIT_CELLS, key=lambda kc: fraction_bound(a_mine, kc[2]))
    best, under, n_xor, n_skip = None, {}, 0, 0
    for rot, oname in ORIENTS:
        mine = oriented(view, rot)
        for kname, kview, a_theirs in order:
            lb = fraction_bound(a_mine, a_theirs)
            limit = max(best[0], THRESHOLD) if best is not None else np.inf
            if lb >= limit:
                n_skip += 1
                continue
            shifts = alignments(mine, kview)
            fr, x = xor_fractions(mine[0], a_mine, kview[0], a_theirs, shifts, limit)
            n_xor += len(shifts)
            i = int(np.argmin(fr))
            if best is None or fr[i] < best[0]:
                best = (float(fr[i]), int(x[i]), kname, oname, (int(shifts[i][0]), int(shifts[i][1])))
            j = np.nonzero(fr < THRESHOLD)[0]
            if len(j):
                i = int(j[np.argmin(fr[j])])
                if kname not in under or fr[i] < under[kname][0]:
                    under[kname] = (float(fr[i]), oname, (int(shifts[i][0]), int(shifts[i][1])))
    return best, under, n_xor, n_skip


def planted_cell(kit, path):
    """An in-memory kit cell changed as the TOML case says: (layout, cell, description)."""
    try:
        with open(path, "rb") as f:
            case = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BadInput(f"plant case {path}: {e}")
    kname = case.get("kit_cell")
    oname = case.get("orientation", "R0")
    if not kname or not kit.has_cell(kname) or oname not in ORIENT_BY_NAME:
        raise BadInput(f"plant case {path}: unknown kit_cell {kname!r} or orientation {oname!r}")
    ly = db.Layout()
    ly.dbu = kit.dbu
    name = case.get("name", "planted_" + os.path.basename(path).rsplit(".", 1)[0])
    cell = ly.create_cell(name)
    cell.copy_tree(kit.cell(kname))
    cell.flatten(True)
    if "shift_nm" in case:
        dx, dy = (int(v) for v in case["shift_nm"])
        for l, d in LAYERS.values():
            li = ly.find_layer(l, d)
            if li is not None:
                cell.shapes(li).transform(db.Trans(dx, dy))
    if "add_shape" in case:
        l, d = case["add_shape"]["layer"]
        x0, y0, x1, y1 = case["add_shape"]["box_um"]
        cell.shapes(ly.layer(l, d)).insert(db.DBox(x0, y0, x1, y1))
    cell.transform(db.Trans(ORIENT_BY_NAME[oname]))
    return ly, cell, case.get("description", "")


def calibrate(kit_cells):
    """The measure on near-copies of every kit cell against its original (best alignment): drawn
    layers moved by 5 nm in x or in y against boundary and pins, and a 0.16 x 0.16 um Metal2 square
    added. Returns {what: (smallest, largest, kit cell of the largest)}."""
    out = {}
    for kname, (rects, pins, box), a in kit_cells:
        variants = []
        for what, (dx, dy) in (("moved 5 nm", (5, 0)), ("moved 5 nm", (0, 5))):
            variants.append((what, {k: r + np.array([dx, dy, dx, dy]) for k, r in rects.items()}))
        added = dict(rects)
        added["Metal2"] = np.vstack([rects["Metal2"], [[box.left + 200, box.bottom + 1000, box.left + 360,
                                                        box.bottom + 1160]]])
        variants.append(("one 0.16 x 0.16 um Metal2 square added (0 where it lands on Metal2 of the cell)", added))
        for what, v in variants:
            av = layer_areas(v)
            fr, _ = xor_fractions(v, av, rects, a, alignments((v, pins, box), (rects, pins, box)), np.inf)
            f = float(fr.min())
            lo, hi, who = out.get(what, (np.inf, -1.0, ""))
            out[what] = (min(lo, f), max(hi, f) if f <= hi else f, who if f <= hi else kname)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="folder with the generated <cell>.gds files")
    ap.add_argument("--kit-gds", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    ap.add_argument("--report")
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
                v = cell_view(kit, c)
            except BadInput as e:
                print(f"kit_xor.py: kit {e}", file=sys.stderr)
                return 2
            kit_cells.append((c.name, v, layer_areas(v[0])))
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
            ly, cell, _ = planted_cell(kit, p)
        except BadInput as e:
            print(f"kit_xor.py: {e}", file=sys.stderr)
            return 2
        candidates.append((ly, cell, True))

    um2 = kit.dbu ** 2
    views = []
    for ly, top, planted in candidates:
        try:
            views.append(cell_view(ly, top))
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
            order = sorted(range(len(views)), key=lambda i: -sum(len(r) for r in views[i][0].values()))
            done = dict(zip(order, pool.map(search, order, chunksize=1)))
            results = [done[i] for i in range(len(views))]
    else:
        results = [search(i) for i in range(len(views))]
    rows, flagged, best_all, n_xor, n_skip = [], [], None, 0, 0
    for (ly, top, planted), view, (best, under, nx, ns) in zip(candidates, views, results):
        n_xor += nx
        n_skip += ns
        tot = sum(layer_areas(view[0]).values())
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


def write_report(path, rows, best_all, n_kit, n_xor, n_skip, secs, cal):
    honest = [r for r in rows if not r[8]]
    lowest = sorted(honest, key=lambda r: r[5])[:3]
    lines = [
        "# Generated cells against the kit's sg13g2_stdcell (XOR of Activ, GatPoly, Cont, Metal1, Metal2)",
        "",
        "Generated by `make kit-xor` (flow/klayout/kit_xor.py). Each generated cell in its 8 orientations against",
        f"every one of the {n_kit} kit cells, aligned on every pairing of boundary corners and of pin positions",
        "(the centre of each <metal>/2 pin box of ours on each of theirs). Measure: XOR area over union area,",
        "summed over the five layers (0 = equal, 1 = nothing in common). The check fails (exit 1) on a",
        f"fraction below {THRESHOLD}: equal or nearly equal.",
        "",
        f"Closest honest pair: **{best_all[1]} vs {best_all[2]} ({best_all[3]}): XOR {best_all[4]:.2f} um2, "
        f"fraction {best_all[0]:.3f}**. The three closest: "
        + "; ".join(f"{r[0]} vs {r[1]} {r[5]:.3f}" for r in lowest) + ".",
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
                     else f"| {what} |")
        lines[-1] += f" {lo:.3f} | {hi:.3f} ({who}) |"
    hi_cal = max(v[1] for v in cal.values())
    lines += [
        "",
        f"The near-copies reach at most {hi_cal:.3f}; every honest cell is at {best_all[0]:.3f} or more. "
        f"{THRESHOLD} lies",
        "well between: a copy touched up in several places is still caught, and no honest cell is near it. For",
        "scale: the kit's own drive-strength variants are about this far apart (measured with the planted",
        "cases: sg13g2_mux2_1 vs mux2_2 0.14, nand2_1 vs inv_2 0.16, and2_1 vs and2_2 0.25). Planted in",
        "tests/cases/kit_drivers/ and caught by `make test`: an exact copy (mux2_1, MXR90), a copy moved by",
        "5 nm (nand2_1, MY) and a copy with one shape added (and2_1, R180).",
        "",
        "## Per cell",
        "",
        "| cell | closest kit cell | orientation | moved by (um) | XOR area (um2) | XOR / union | own drawn area (um2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in honest:
        lines.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]:.3f}, {r[4]:.3f} | {r[6]:.2f} | {r[5]:.3f} | {r[7]:.2f} |")
    lines += ["", f"{n_xor} alignments XORed, {n_skip} (cell, kit cell, orientation) triples skipped by the area "
                  f"bound; {secs:.1f} s.", ""]
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(lines))
    os.replace(tmp, path)


if __name__ == "__main__":
    sys.exit(main())
