#!/usr/bin/env python3
"""LEF-vs-GDS check of cell views (run with $PYTHON_EXE: needs klayout.db).

  check_lefgds.py [--lef lib/lef/etchphase_cmos.lef] [--gds-dir build/liberty/cells] [--selftest]
                  [--top-only]   (a block: only the top cell's own pin shapes, not its cells')
  check_lefgds.py --all-cells --work DIR [--bin target/release/etchphase] [--cases tests/cases/lef]
                  (`etchphase cell --all --out DIR/cells`, then every cell's own LEF and the
                  committed lib/lef/etchphase_cmos.lef against those GDS; every recipe of --cases
                  applied to a copy of its cell's LEF must fail as its [expect] says)

For each MACRO of a LEF and the cell's GDS (<gds-dir>/<cell>.gds), in the GDS's frame (a MACRO's
FOREIGN offset is taken off the LEF geometry):
  - GDS pins: the shapes on <metal>/2 (pin purpose), merged per layer, each named by the text
    labels on <metal>/25 inside it; a pin shape without a label, or with two different labels,
    is an error;
  - every LEF PIN rectangle must lie inside the GDS pin shapes of the same name on the same layer;
  - coverage equality: per pin and layer, the union of the LEF PIN rectangles equals the merged
    GDS pin shapes (nothing of a GDS pin left out of the LEF, nothing extra);
  - every GDS pin (name, layer) is a LEF PIN, and every LEF PIN a GDS pin;
  - every routing-metal drawing shape (<metal>/0, Metal1..TopMetal2) of the GDS lies inside the
    LEF's PIN or OBS geometry of that layer (a router must see all the metal of the cell);
  - the MACRO SIZE equals the GDS prBoundary (189/4 or 189/0) when the GDS has one.
With --top-only (a routed block) the pins are the top cell's own pin shapes; the metal check
still covers the whole (flattened) block.
Exit 1 on any difference, 2 on bad input. --selftest also writes a LEF copy with one pin
rectangle moved 0.48 um (one site) to the right and shows that the check fails on it.
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
COMMITTED_LEF = os.path.join(ROOT, "lib", "lef", "etchphase_cmos.lef")


class BadInput(Exception):
    pass


def read_lef(path):
    """-> {macro: {"pins": {pin: [(layer, pts)]}, "obs": [(layer, pts)], "size": (w, h) or None}}.
    pts: a polygon's corner list in um, in the GDS's frame (RECT gives 4 corners)."""
    out, macro, pin, layer, in_obs = {}, None, None, None, False
    fx = fy = 0.0
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise BadInput(f"{path}: cannot read LEF ({e.strerror})")
    words = []
    for raw in lines:
        raw = raw.split("#", 1)[0]
        words.append(raw.replace(";", " ;").split())
    i = 0
    while i < len(words):
        w = words[i]
        i += 1
        if not w:
            continue
        if w[0] == "MACRO" and len(w) > 1:
            macro = w[1]
            out[macro] = {"pins": {}, "obs": [], "size": None}
            fx = fy = 0.0
            pin, in_obs = None, False
        elif macro is None:
            continue
        elif w[0] == "FOREIGN" and len(w) >= 4 and w[2] != ";":
            fx, fy = float(w[2]), float(w[3])
        elif w[0] == "SIZE" and pin is None and not in_obs and len(w) >= 4:
            out[macro]["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN" and len(w) > 1:
            pin = w[1]
            out[macro]["pins"][pin] = []
        elif w[0] == "OBS":
            in_obs = True
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "END" and len(w) > 1 and w[1] == macro:
            macro, in_obs = None, False
        elif w[0] == "END" and in_obs and len(w) == 1:
            in_obs = False
        elif w[0] == "LAYER" and len(w) > 1:
            layer = w[1]
        elif w[0] in ("RECT", "POLYGON") and (pin or in_obs):
            # A statement may run over several lines, up to its ";".
            toks = w[1:]
            while ";" not in toks and i < len(words):
                toks += words[i]
                i += 1
            nums = [t for t in toks[:toks.index(";")] if t != "MASK" and not t.startswith("MASK")]
            try:
                v = list(map(float, nums))
            except ValueError:
                raise BadInput(f"{path}: MACRO {macro}: cannot read {' '.join(w)}")
            if w[0] == "RECT":
                if len(v) != 4:
                    raise BadInput(f"{path}: MACRO {macro}: RECT needs 4 numbers: {' '.join(w)}")
                x1, y1, x2, y2 = v
                pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
            else:
                pts = list(zip(v[0::2], v[1::2]))
            pts = [(x - fx, y - fy) for x, y in pts]
            if in_obs:
                out[macro]["obs"].append((layer, pts))
            else:
                out[macro]["pins"][pin].append((layer, pts))
    return out


def to_region(pts, dbu):
    return db.Region(db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in pts]))


def um_box(r, dbu):
    b = r.bbox().to_dtype(dbu)
    return f"({b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f})"


def um2(r, dbu):
    return r.area() * dbu * dbu


def gds_view(path, cell, top_only=False):
    """-> (pins {(name, layer): Region}, metal {layer: Region}, boundary Box or None, [errors], dbu)."""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise BadInput(f"{path}: cannot read GDS ({str(e).splitlines()[0]})")
    top = ly.cell(cell)
    if top is None:
        raise BadInput(f"{path}: no cell {cell}")
    errs, pins, metal = [], {}, {}
    for lname, ln in LAYERS.items():
        di = ly.find_layer(ln, 0)
        if di is not None:
            m = db.Region(top.begin_shapes_rec(di)).merged()
            if not m.is_empty():
                metal[lname] = m
        pi = ly.find_layer(ln, 2)
        ti = ly.find_layer(ln, 25)
        if pi is None:
            continue
        reg = db.Region(top.shapes(pi) if top_only else top.begin_shapes_rec(pi)).merged()
        texts = []
        if ti is not None:
            if top_only:
                texts = [(s.text.string, db.Point(s.text.x, s.text.y)) for s in top.shapes(ti).each() if s.is_text()]
            else:
                it = top.begin_shapes_rec(ti)
                while not it.at_end():
                    s = it.shape()
                    if s.is_text():
                        texts.append((s.text.string, it.trans() * db.Point(s.text.x, s.text.y)))
                    it.next()
        for poly in reg.each():
            names = {t for t, p in texts if poly.inside(p)}
            if not names:
                errs.append(f"{cell}: {lname} pin shape {um_box(db.Region(poly), ly.dbu)} has no label")
                continue
            if len(names) > 1:
                errs.append(f"{cell}: {lname} pin shape {um_box(db.Region(poly), ly.dbu)} has labels {sorted(names)}")
            for n in names:
                pins.setdefault((n, lname), db.Region()).insert(poly)
    bnd = None
    for dt in (4, 0):
        bi = ly.find_layer(189, dt)
        if bi is not None:
            b = db.Region(top.shapes(bi)).bbox()
            if not b.empty():
                bnd = b
                break
    return {k: v.merged() for k, v in pins.items()}, metal, bnd, errs, ly.dbu


def check_macro(cell, m, gds, top_only=False):
    """-> ([errors], {"rects": n, "obs": n}) for one MACRO against its GDS."""
    gp, metal, bnd, errs, dbu = gds_view(gds, cell, top_only)
    errs = list(errs)
    lpins = m["pins"]
    nrect = 0
    lef_pin = {}                      # (pin, layer) -> Region
    for pin, shapes in sorted(lpins.items()):
        if not shapes:
            errs.append(f"{cell}: LEF pin {pin} has no rectangle")
        for layer, pts in shapes:
            nrect += 1
            box = to_region(pts, dbu)
            lef_pin.setdefault((pin, layer), db.Region()).insert(box)
            shape = gp.get((pin, layer))
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            where = f"({min(xs):.3f} {min(ys):.3f} {max(xs):.3f} {max(ys):.3f})"
            if shape is None:
                errs.append(f"{cell}: LEF pin {pin} rect {where} on {layer}: no GDS pin {pin} on {layer}")
            elif not (box - shape).is_empty():
                errs.append(f"{cell}: LEF pin {pin} rect {where} on {layer} is not on its GDS pin shape "
                            f"({um2(box - shape, dbu):.4f} um2 outside)")
    for (pin, layer), shape in sorted(gp.items()):
        lr = lef_pin.get((pin, layer))
        if lr is None:
            errs.append(f"{cell}: GDS pin {pin} on {layer} has no LEF pin rectangle")
            continue
        left = shape - lr.merged()
        if not left.is_empty():
            errs.append(f"{cell}: GDS pin {pin} on {layer} not covered by its LEF pin: {um2(left, dbu):.4f} um2 "
                        f"left out, {um_box(left, dbu)}")
    for pin in lpins:
        if not any(n == pin for n, _ in gp):
            errs.append(f"{cell}: LEF pin {pin} is not a GDS pin")
    cover = {}
    for (pin, layer), r in lef_pin.items():
        cover.setdefault(layer, db.Region()).insert(r)
    for layer, pts in m["obs"]:
        cover.setdefault(layer, db.Region()).insert(to_region(pts, dbu))
    for layer, mr in sorted(metal.items()):
        left = mr - cover.get(layer, db.Region()).merged()
        if not left.is_empty():
            n = left.count()
            errs.append(f"{cell}: {layer} metal not covered by LEF pin or OBS: {n} shape(s), "
                        f"{um2(left, dbu):.4f} um2, first {um_box(db.Region(next(iter(left.each()))), dbu)}")
    if bnd is not None and m["size"] is not None:
        bw, bh = bnd.width() * dbu, bnd.height() * dbu
        if abs(bw - m["size"][0]) > dbu / 2 or abs(bh - m["size"][1]) > dbu / 2:
            errs.append(f"{cell}: LEF SIZE {m['size'][0]:.3f} x {m['size'][1]:.3f} != GDS prBoundary {bw:.3f} x {bh:.3f}")
    return errs, {"rects": nrect, "obs": len(m["obs"])}


def check(lef, gds_dir, top_only=False, macros=None):
    """-> (errors, number of macros, number of pin rectangles)."""
    if macros is None:
        macros = read_lef(lef)
    if not macros:
        raise BadInput(f"{lef}: no MACRO")
    errs, nrect = [], 0
    for cell, m in sorted(macros.items()):
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.exists(gds):
            errs.append(f"{cell}: no GDS {gds}")
            continue
        e, n = check_macro(cell, m, gds, top_only)
        errs += e
        nrect += n["rects"]
    return errs, len(macros), nrect


def damaged_copy(lef, out):
    """Move the first rectangle of the first signal pin one site (0.48 um) to the right."""
    text = open(lef).read()
    m = re.search(r"PIN (?!VDD|VSS)(\w+).*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    if m is None:
        raise BadInput(f"{lef}: no signal pin rectangle to move for the selftest")
    x1, y1, x2, y2 = (float(m.group(k)) for k in range(2, 6))
    new = f"RECT {x1 + 0.48:.3f} {y1:.3f} {x2 + 0.48:.3f} {y2:.3f} ;"
    text = text[:m.start(2) - 5] + new + text[m.end():]
    with open(out, "w") as f:
        f.write(text)
    return m.group(1), (x1, y1, x2, y2)


# ---- LEF damage recipes (tests/cases/lef/*.toml) -------------------------------------------------
#   cell = "..."; description = "..."
#   [[op]] kind = "move_pin_rect"  pin, index (0-based, in file order), dx_um, dy_um
#   [[op]] kind = "remove_obs"     layer (every OBS rectangle of that layer is removed)
#   [expect] lef_gds = "fail"; error = "substring every run must print"

def apply_recipe(text, rec, file):
    cell = rec.get("cell")
    a = text.find(f"\nMACRO {cell}\n")
    if not cell or a < 0:
        raise BadInput(f"{file}: cell {cell!r} is not a MACRO of its LEF")
    b = text.index(f"\nEND {cell}\n", a)
    body = text[a:b]
    for op in rec.get("op", []):
        kind = op.get("kind")
        if kind == "move_pin_rect":
            pa = body.find(f"\n    PIN {op['pin']}\n")
            if pa < 0:
                raise BadInput(f"{file}: {cell} has no pin {op['pin']}")
            pb = body.index(f"\n    END {op['pin']}\n", pa)
            rects = list(re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body[pa:pb]))
            k = int(op.get("index", 0))
            if k >= len(rects):
                raise BadInput(f"{file}: {cell} pin {op['pin']} has {len(rects)} rectangle(s), no index {k}")
            r = rects[k]
            dx, dy = float(op.get("dx_um", 0)), float(op.get("dy_um", 0))
            x1, y1, x2, y2 = (float(r.group(j)) for j in range(1, 5))
            new = f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"
            body = body[:pa + r.start()] + new + body[pa + r.end():]
        elif kind == "remove_obs":
            oa = body.find("\n    OBS\n")
            if oa < 0:
                raise BadInput(f"{file}: {cell} has no OBS")
            lines, out, cur, n = body[oa:].split("\n"), [], None, 0
            for ln in lines:
                w = ln.split()
                if w[:1] == ["LAYER"]:
                    cur = w[1]
                    if cur == op["layer"]:
                        continue
                if w[:1] in (["RECT"], ["POLYGON"]) and cur == op["layer"]:
                    n += 1
                    continue
                out.append(ln)
            if n == 0:
                raise BadInput(f"{file}: {cell} has no OBS on {op['layer']}")
            body = body[:oa] + "\n".join(out)
        else:
            raise BadInput(f"{file}: unknown operation kind {kind!r}")
    return text[:a] + body + text[b:]


def run_cases(cases_dir, cells_dir, tmp):
    """-> ([lines], [failures]): each recipe applied to a copy of its cell's LEF must fail."""
    recipes = sorted(glob.glob(os.path.join(cases_dir, "*.toml")))
    if not recipes:
        raise BadInput(f"{cases_dir}: no recipes (*.toml)")
    lines, fails = [], []
    for path in recipes:
        name = os.path.basename(path)
        try:
            rec = tomllib.load(open(path, "rb"))
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise BadInput(f"{path}: {e}")
        cell = rec.get("cell", "")
        lef = os.path.join(cells_dir, cell + ".lef")
        if not os.path.exists(lef):
            raise BadInput(f"{path}: no LEF {lef} for cell {cell!r}")
        exp = rec.get("expect", {})
        if exp.get("lef_gds") != "fail" or not exp.get("error"):
            raise BadInput(f"{path}: [expect] needs lef_gds = \"fail\" and error = \"...\"")
        bad = os.path.join(tmp, name[:-5] + ".lef")
        with open(bad, "w") as f:
            f.write(apply_recipe(open(lef).read(), rec, path))
        errs, _, _ = check(bad, cells_dir)
        hit = [e for e in errs if exp["error"] in e]
        if hit:
            lines.append(f"case {name}: caught, {len(errs)} error(s): {hit[0]}")
        else:
            fails.append(f"case {name}: NOT caught as expected ({exp['error']!r}); errors: {errs[:3]}")
    return lines, fails


def all_cells(a):
    """etchphase cell --all into a fresh folder, every cell's LEF and the committed LEF checked."""
    cells_dir = os.path.join(a.work, "cells")
    if os.path.exists(cells_dir) and os.listdir(cells_dir):
        raise BadInput(f"{cells_dir}: not empty (give a fresh --work folder)")
    if not os.path.exists(a.bin):
        raise BadInput(f"{a.bin}: no etchphase binary (cargo build --release --locked)")
    p = subprocess.run([a.bin, "cell", "--all", "--out", cells_dir], capture_output=True, text=True)
    if p.returncode != 0:
        raise BadInput(f"etchphase cell --all failed (exit {p.returncode}): {p.stderr.strip().splitlines()[-1:]}")
    try:
        listed = json.load(open(os.path.join(cells_dir, "cells.json")))
    except (OSError, ValueError) as e:
        raise BadInput(f"{cells_dir}/cells.json: {e}")
    names = [c["name"] if isinstance(c, dict) else c for c in (listed["cells"] if isinstance(listed, dict) else listed)]
    gds = sorted(os.path.basename(g)[:-4] for g in glob.glob(os.path.join(cells_dir, "*.gds")))
    if sorted(names) != gds:
        raise BadInput(f"{cells_dir}: cells.json lists {sorted(names)}, GDS written {gds}")
    errs, lines, total_rects, total_obs = [], [], 0, 0
    for cell in gds:
        lef = os.path.join(cells_dir, cell + ".lef")
        if not os.path.exists(lef):
            errs.append(f"{cell}: etchphase wrote no LEF ({lef})")
            continue
        macros = read_lef(lef)
        if list(macros) != [cell]:
            errs.append(f"{cell}: {lef} holds MACROs {list(macros)}, expected [{cell}]")
            continue
        e, n = check_macro(cell, macros[cell], os.path.join(cells_dir, cell + ".gds"))
        errs += e
        total_rects += n["rects"]
        total_obs += n["obs"]
        lines.append(f"{cell}: {len(macros[cell]['pins'])} pins, {n['rects']} pin rects, {n['obs']} OBS rects, "
                     f"{len(e)} error(s)")
    committed = read_lef(a.lef)
    unknown = sorted(set(committed) - set(gds))
    for c in unknown:
        errs.append(f"{c}: MACRO of {a.lef} is not a cell of etchphase cell --all")
    ce, cn, cr = check(a.lef, cells_dir, macros={k: v for k, v in committed.items() if k not in unknown})
    errs += [f"{os.path.relpath(a.lef, ROOT)}: {e}" for e in ce]
    for e in errs:
        print("ERROR " + e)
    for ln in lines:
        print(ln)
    print(f"LEF-vs-GDS: {len(gds)} cells of etchphase cell --all, {total_rects} pin rects, {total_obs} OBS rects; "
          f"{os.path.relpath(a.lef, ROOT)}: {cn} macros, {cr} pin rects; {len(errs)} error(s)")
    rc = 1 if errs else 0
    if a.cases:
        with tempfile.TemporaryDirectory(dir=a.work) as tmp:
            cl, cf = run_cases(a.cases, cells_dir, tmp)
        for ln in cl:
            print(ln)
        for ln in cf:
            print("ERROR " + ln)
        if cf:
            rc = 1
    return rc


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", default=COMMITTED_LEF)
    ap.add_argument("--gds-dir", default=os.path.join(ROOT, "build/liberty/cells"))
    ap.add_argument("--selftest", action="store_true")
    ap.add_argument("--top-only", action="store_true", help="a block: the top cell's own pin shapes only")
    ap.add_argument("--all-cells", action="store_true", help="every cell of etchphase cell --all (needs --work)")
    ap.add_argument("--work", help="fresh folder for --all-cells")
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--cases", help="folder of LEF damage recipes (*.toml) for --all-cells")
    a = ap.parse_args()
    if a.all_cells:
        if not a.work:
            raise BadInput("--all-cells needs --work DIR")
        os.makedirs(a.work, exist_ok=True)
        return all_cells(a)
    etch = a.bin
    for cell in read_lef(a.lef):
        if not os.path.exists(os.path.join(a.gds_dir, cell + ".gds")):
            p = subprocess.run([etch, "cell", cell, "--out", a.gds_dir], capture_output=True, text=True)
            if p.returncode != 0:
                raise BadInput(f"etchphase cell {cell} failed (exit {p.returncode})")
    errs, nm, nr = check(a.lef, a.gds_dir, a.top_only)
    for e in errs:
        print("ERROR " + e)
    print(f"LEF-vs-GDS: {nm} macros, {nr} pin rectangles, {len(errs)} error(s) ({a.lef} vs {a.gds_dir})")
    rc = 1 if errs else 0
    if a.selftest:
        with tempfile.TemporaryDirectory() as d:
            bad = os.path.join(d, "moved.lef")
            pin, r = damaged_copy(a.lef, bad)
            e2, _, _ = check(bad, a.gds_dir, a.top_only)
            print(f"selftest: pin {pin} rect {r} moved 0.48 um: {len(e2)} error(s)" +
                  (f" ({e2[0]})" if e2 else ""))
            if not e2:
                print("ERROR selftest: the damaged LEF passed")
                rc = 1
    return rc


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BadInput as e:
        print(f"check_lefgds.py: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyError as e:
        print(f"check_lefgds.py: recipe is missing the field {e}", file=sys.stderr)
        sys.exit(2)
