#!/usr/bin/env python3
"""Merge a routed DEF with the GDS of its cells into one GDS (KLayout's LEF/DEF reader, the kit's
layer map from the OpenROAD-flow-scripts ihp-sg13g2 platform).

  $PYTHON_EXE merge.py --def routed.def --lef cells.lef --gds cells.gds --top NAME --out merged.gds

Macro cells from the DEF are replaced by the cells of --gds (by name); every instantiated cell
must have one (exit 1 otherwise).
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--def", dest="deff", required=True)
    ap.add_argument("--lef", required=True, action="append")
    ap.add_argument("--gds", required=True, action="append")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    kit = pdk.path("libs.ref", "sg13g2_stdcell", "lef")
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/sg13g2.map")
    cfg.lef_files = [os.path.join(kit, "sg13g2_tech.lef"), os.path.join(kit, "sg13g2_stdcell.lef")] + a.lef
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    ly = db.Layout()
    ly.read(a.deff, opt)
    top = ly.cell(a.top)
    if top is None:
        print(f"merge.py: no top cell {a.top} in {a.deff}", file=sys.stderr)
        return 2
    # Macro cells are LEF abstracts: empty them and take the real layouts from the GDS.
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA"):
            c.clear()
    for g in a.gds:
        ly.read(g)
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(a.top)
    t.copy_tree(top)
    # Port names of a block are its own pins' labels: the cells' labels (their own ports: A, Y, PC
    # ...) would otherwise join every net's name in the kit's flat LVS ("IN|PC|PC1|PH"), and its
    # strict port check wants each block port under its own name alone.
    for c in out.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in out.layer_indexes():
            texts = [s for s in c.shapes(li).each() if s.is_text()]
            for s in texts:
                c.shapes(li).erase(s)
    bad = [c.name for c in out.each_cell() if c.is_empty() and c.cell_index() != t.cell_index()]
    if bad:
        print(f"merge.py: cells without layout: {', '.join(bad)}", file=sys.stderr)
        return 1
    tmp = a.out + ".tmp.gds"
    out.write(tmp)
    os.replace(tmp, a.out)
    print(f"merged {a.deff} + {', '.join(a.gds)} -> {a.out} ({sum(1 for _ in out.each_cell())} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
