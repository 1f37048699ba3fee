#!/usr/bin/env python3
"""LEF-vs-GDS pin check of the CMOS interface cells (run with $PYTHON_EXE: needs klayout.db).

  check_lefgds.py [--lef lib/lef/etchphase_cmos.lef] [--gds-dir build/liberty/cells] [--selftest]
                  [--top-only]   (a block: only the top cell's own pin shapes, not its cells')

For each MACRO of the LEF and the cell's GDS (<gds-dir>/<cell>.gds):
  - GDS pins: the shapes on <metal>/2 (pin purpose), merged per layer, each named by the text
    labels on <metal>/25 inside it; a pin shape without a label, or with two different labels,
    is an error;
  - every LEF PIN rectangle must lie inside the GDS pin shapes of the same name on the same layer;
  - every GDS pin (name, layer) must be a LEF PIN with a rectangle on that layer, and every LEF
    PIN must be a GDS pin.
A MACRO's FOREIGN offset (where the GDS origin lies in the macro) is taken off the LEF
rectangles before comparing. Exit 1 on any difference. --selftest also writes a LEF copy with one pin rectangle moved 0.48 um
(one site) to the right and shows that the check fails on it (exit 1 if it does not).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def read_lef(path):
    """-> {macro: {pin: [(layer, (x1, y1, x2, y2)), ...]}} (um, in the GDS's frame)."""
    out, macro, pin, layer, in_obs = {}, None, None, None, False
    fx = fy = 0.0
    for raw in open(path):
        w = raw.replace(";", " ;").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
            out[macro] = {}
            fx = fy = 0.0
        elif w[0] == "FOREIGN" and macro and len(w) >= 4 and w[2] != ";":
            fx, fy = float(w[2]), float(w[3])
        elif w[0] == "PIN" and macro:
            pin = w[1]
            out[macro][pin] = []
        elif w[0] == "OBS":
            in_obs = True
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "END" and len(w) > 1 and w[1] == macro:
            macro, in_obs = None, False
        elif w[0] == "END" and in_obs and len(w) == 1:
            in_obs = False
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin and not in_obs:
            x1, y1, x2, y2 = map(float, w[1:5])
            out[macro][pin].append((layer, (x1 - fx, y1 - fy, x2 - fx, y2 - fy)))
    return out


def gds_pins(path, cell, top_only=False):
    """-> ({(name, layer): Region}, [errors], dbu)."""
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(cell)
    if top is None:
        return {}, [f"{cell}: no cell {cell} in {path}"], ly.dbu
    errs, pins = [], {}
    for lname, ln in LAYERS.items():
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
                errs.append(f"{cell}: {lname} pin shape {poly.bbox().to_dtype(ly.dbu)} has no label")
                continue
            if len(names) > 1:
                errs.append(f"{cell}: {lname} pin shape {poly.bbox().to_dtype(ly.dbu)} has labels {sorted(names)}")
            for n in names:
                pins.setdefault((n, lname), db.Region()).insert(poly)
    return pins, errs, ly.dbu


def check(lef, gds_dir, top_only=False):
    macros = read_lef(lef)
    errs = []
    nrect = 0
    for cell, lpins in sorted(macros.items()):
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.exists(gds):
            errs.append(f"{cell}: no GDS {gds}")
            continue
        gp, e, dbu = gds_pins(gds, cell, top_only)
        errs += e
        for pin, rects in sorted(lpins.items()):
            if not rects:
                errs.append(f"{cell}: LEF pin {pin} has no rectangle")
            for layer, (x1, y1, x2, y2) in rects:
                nrect += 1
                box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                shape = gp.get((pin, layer))
                if shape is None:
                    errs.append(f"{cell}: LEF pin {pin} rect ({x1} {y1} {x2} {y2}) on {layer}: no GDS pin {pin} on {layer}")
                elif not (box - shape).is_empty():
                    errs.append(f"{cell}: LEF pin {pin} rect ({x1} {y1} {x2} {y2}) on {layer} is not on its GDS pin shape")
        for (name, layer) in sorted(gp):
            if not any(l == layer for l, _ in lpins.get(name, [])):
                errs.append(f"{cell}: GDS pin {name} on {layer} has no LEF pin rectangle")
        for pin in lpins:
            if not any(n == pin for n, _ in gp):
                errs.append(f"{cell}: LEF pin {pin} is not a GDS pin")
    return errs, len(macros), nrect


def damaged_copy(lef, out):
    """Move the first rectangle of the first signal pin one site (0.48 um) to the right."""
    text = open(lef).read()
    m = re.search(r"PIN (?!VDD|VSS)(\w+).*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    x1, y1, x2, y2 = (float(m.group(k)) for k in range(2, 6))
    new = f"RECT {x1 + 0.48:.3f} {y1:.3f} {x2 + 0.48:.3f} {y2:.3f} ;"
    text = text[:m.start(2) - 5] + new + text[m.end():]
    with open(out, "w") as f:
        f.write(text)
    return m.group(1), (x1, y1, x2, y2)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", default=os.path.join(ROOT, "lib/lef/etchphase_cmos.lef"))
    ap.add_argument("--gds-dir", default=os.path.join(ROOT, "build/liberty/cells"))
    ap.add_argument("--selftest", action="store_true")
    ap.add_argument("--top-only", action="store_true", help="a block: the top cell's own pin shapes only")
    a = ap.parse_args()
    etch = os.path.join(ROOT, "target", "release", "etchphase")
    for cell in read_lef(a.lef):
        if not os.path.exists(os.path.join(a.gds_dir, cell + ".gds")):
            subprocess.run([etch, "cell", cell, "--out", a.gds_dir], check=True, capture_output=True)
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
    sys.exit(main())
