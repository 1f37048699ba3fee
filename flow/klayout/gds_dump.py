#!/usr/bin/env python3
"""Read a GDS file with KLayout and print what KLayout sees, as JSON (for read-back tests).

  gds_dump.py FILE.gds [TOPCELL]

Output: {"dbu": ..., "cells": {name: {"shapes": [...], "labels": [...], "instances": [...]}},
         "flat": [[layer, datatype, [[x, y], ...]], ...]}   (flat: the top cell flattened)
Each shape is [layer, datatype, sorted vertex list in database units]; lists are sorted, so two
dumps compare equal exactly when the files hold the same geometry.
"""
import json
import sys

import klayout.db as db


def pts_of(poly):
    return sorted([p.x, p.y] for p in poly.each_point_hull())


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.read(sys.argv[1])
    out = {"dbu": ly.dbu, "cells": {}, "flat": []}
    for c in ly.each_cell():
        shapes, labels = [], []
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for s in c.shapes(li).each():
                if s.is_text():
                    t = s.text
                    labels.append([info.layer, info.datatype, t.string, [t.x, t.y]])
                elif s.is_box() or s.is_polygon() or s.is_path():
                    shapes.append([info.layer, info.datatype, pts_of(s.polygon)])
        insts = []
        for i in c.each_inst():
            tr = i.cell_inst.trans
            insts.append([ly.cell(i.cell_index).name, tr.rot * 90, bool(tr.is_mirror()), [tr.disp.x, tr.disp.y]])
        out["cells"][c.name] = {"shapes": sorted(shapes), "labels": sorted(labels), "instances": sorted(insts)}
    top = ly.cell(sys.argv[2]) if len(sys.argv) > 2 else ly.top_cell()
    flat = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                flat.append([info.layer, info.datatype, pts_of(s.polygon.transformed(it.trans()))])
            it.next()
    out["flat"] = sorted(flat)
    json.dump(out, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
