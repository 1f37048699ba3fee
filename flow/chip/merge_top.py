#!/usr/bin/env python3
"""Merge the chip's routed DEF with the GDS of its cells, and label the bond pads.

  $PYTHON_EXE merge_top.py --def chip_top.def --lef L ... --gds G ... --out chip_merged.gds
                           [--swap PAD_A PAD_B]   (planted fault: two pad instances swap places)

Every abstract cell of the DEF is replaced by the GDS cell of the same name (the io library, the
bond pad, the blocks; kit cells shared by two blocks' GDS are read once). Pin labels (<metal>/25)
of every subcell are removed (the kit's strict-port LVS would join them into the top's port
names); device marker texts (63/0) stay. Each bond pad
gets one label on TopMetal2 (134/25): the net that the routed DEF has on its pad's pad-side pin
(signal pads) or the ring the pad supplies (supply pads); the label goes on the bond pad nearest
to where the pad instance ends up.
"""
import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import desc  # noqa: E402

TM2_TEXT = (134, 25)


def def_nets(path):
    """DEF -> ({(inst, pin): net} from NETS and SPECIALNETS)."""
    with open(path) as f:
        text = f.read()
    conn = {}
    for sect in ("SPECIALNETS", "NETS"):
        m = re.search(rf"^{sect} \d+ ;(.*?)^END {sect}", text, re.S | re.M)
        if not m:
            continue
        for net in m.group(1).split(";"):
            w = net.split()
            if len(w) < 2 or w[0] != "-":
                continue
            name = w[1]
            for im in re.finditer(r"\(\s*(\S+)\s+(\S+)\s*\)", net.split("+")[0]):
                conn[(im.group(1).replace("\\", ""), im.group(2))] = name
    return conn


def lef_size(lefs, macro):
    for path in lefs:
        with open(path) as f:
            m = re.search(rf"MACRO {macro}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", f.read(), re.S)
        if m:
            return round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000)
    raise SystemExit(f"merge_top.py: no LEF macro {macro}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--def", dest="deff", required=True)
    ap.add_argument("--lef", action="append", default=[])
    ap.add_argument("--gds", action="append", default=[])
    ap.add_argument("--out", required=True)
    ap.add_argument("--swap", nargs=2)
    a = ap.parse_args()
    kit_lef = pdk.path("libs.ref", "sg13g2_stdcell", "lef")
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/sg13g2.map")
    cfg.lef_files = [os.path.join(kit_lef, "sg13g2_tech.lef"), os.path.join(kit_lef, "sg13g2_stdcell.lef")] + a.lef
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    ly = db.Layout()
    ly.read(a.deff, opt)
    top = ly.cell("chip_top")
    if top is None:
        print(f"merge_top.py: no top cell chip_top in {a.deff}", file=sys.stderr)
        return 2
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA"):
            c.clear()
    # the abstracts are emptied; each GDS cell overwrites its namesake (a kit cell in two blocks'
    # GDS is the same cell)
    gopt = db.LoadLayoutOptions()
    gopt.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.OverwriteCell
    for g in a.gds:
        ly.read(g, gopt)
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell("chip_top")
    t.copy_tree(top)
    # (pin labels only, <metal>/25; the TEXT layer 63/0 marks devices for the LVS deck: the io
    # cells' "sub!" labels make their ptap1 substrate resistors, without which the kit's LVS joins
    # VSS and IOVSS through the substrate)
    for c in out.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in out.layer_indexes():
            if out.get_info(li).datatype != 25:
                continue
            for s in [s for s in c.shapes(li).each() if s.is_text()]:
                c.shapes(li).erase(s)
    # top-level texts from the DEF reader (pin names, if any) go too: the bond pads carry the ports
    for li in out.layer_indexes():
        for s in [s for s in t.shapes(li).each() if s.is_text()]:
            t.shapes(li).erase(s)
    # a macro whose GDS origin is not its LEF origin (FOREIGN name x y: the chain's LEF, framed
    # by flow/chain/run.py): its GDS cell goes where the LEF says, the DEF location plus that
    # offset (KLayout's DEF reader applied the offset with the opposite sign: the chain's pins
    # came out 0.88 um below the router's wires)
    foreign = {}
    for path in a.lef:
        with open(path) as f:
            for m in re.finditer(r"^\s*FOREIGN\s+(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;", f.read(), re.M):
                fx, fy = round(float(m.group(2)) * 1000), round(float(m.group(3)) * 1000)
                if fx or fy:
                    foreign[m.group(1)] = (fx, fy)
    with open(a.deff) as f:
        deftext0 = f.read()
    units0 = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", deftext0).group(1))
    for inst in list(t.each_inst()):
        if inst.cell.name not in foreign:
            continue
        fx, fy = foreign[inst.cell.name]
        locs = [(int(m.group(1)) * 1000 // units0, int(m.group(2)) * 1000 // units0, m.group(3)) for m in re.finditer(
            rf"^\s*-\s+\S+\s+{inst.cell.name}\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", deftext0, re.M)]
        if len(locs) != 1 or locs[0][2] != "N":
            print(f"merge_top.py: {inst.cell.name}: one instance in orientation N expected, the DEF has {locs}", file=sys.stderr)
            return 1
        inst.trans = db.Trans(locs[0][0] + fx, locs[0][1] + fy)
    bad = [c.name for c in out.each_cell() if c.is_empty() and c.cell_index() != t.cell_index()]
    if bad:
        print(f"merge_top.py: cells without layout: {', '.join(sorted(bad))}", file=sys.stderr)
        return 1
    # pad instances and bond pads of the top
    insts = {}
    bonds = []
    for inst in t.each_inst():
        name = inst.property("NAME") if inst.has_prop_id() else None
        cname = inst.cell.name
        if cname == "bondpad_70x70":
            bonds.append(inst)
        elif cname.startswith("sg13g2_IOPad"):
            insts.setdefault(cname, []).append(inst)
    # KLayout's DEF reader keeps instance names as properties only with produce_... options; find
    # each pad instance by its placement instead: the DEF COMPONENTS say where each one is
    with open(a.deff) as f:
        deftext = f.read()
    comps = {}
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", deftext).group(1))
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         deftext, re.M):
        comps[m.group(1).replace("\\", "")] = (m.group(2), int(m.group(3)) * 1000 // units, int(m.group(4)) * 1000 // units, m.group(5))
    nets = def_nets(a.deff)
    pads = {p[2]: p for p in desc.pads()}
    missing = [n for n in pads if n not in comps]
    if missing:
        print(f"merge_top.py: pads missing from the DEF: {', '.join(missing)}", file=sys.stderr)
        return 1
    # match layout instances to DEF components by master and bounding box lower-left
    # (the DEF places the LEF's SIZE box; the GDS cell's own box may be larger)
    by_pos = {}
    for cname, lst in insts.items():
        w, h = lef_size(a.lef, cname)
        for inst in lst:
            bb = db.Box(0, 0, w, h).transformed(inst.trans)
            by_pos[(cname, bb.left, bb.bottom)] = inst
    placed = {}
    for n in pads:
        master, x, y, orient = comps[n]
        cands = [(k, i) for k, i in by_pos.items() if k[0] == master and abs(k[1] - x) <= 1 and abs(k[2] - y) <= 1]
        if len(cands) != 1:
            print(f"merge_top.py: pad {n} ({master}) not found at ({x}, {y}) in the layout", file=sys.stderr)
            return 1
        placed[n] = cands[0][1]
    if a.swap:
        p, q = a.swap
        if p not in placed or q not in placed:
            print(f"merge_top.py: --swap: no pad {p if p not in placed else q}", file=sys.stderr)
            return 2
        tp, tq = placed[p].trans, placed[q].trans
        placed[p].trans, placed[q].trans = tq, tp
    # labels: the net on each pad's bond side
    layer = out.layer(*TM2_TEXT)
    used = set()
    for n, inst in placed.items():
        side, i, _i, net, cell, dom, fn, core = pads[n]
        # place_bondpad joined each bond pad to its pad's net; a pad whose net goes on into the
        # core was taken off its bond pad again for the router (top.tcl): its pad pin has it
        label = nets.get(("IO_BOND_" + n, "pad")) or nets.get((n, "pad"))
        if not label:
            print(f"merge_top.py: pad {n}: no net on its pad-side pin in the DEF", file=sys.stderr)
            return 1
        w, h = lef_size(a.lef, cell)
        c = db.Box(0, 0, w, h).transformed(inst.trans).center()
        b = min(bonds, key=lambda bi: (bi.bbox().center() - c).length())
        if b.bbox().center() in used:
            print(f"merge_top.py: two pads share the bond pad at {b.bbox().center()}", file=sys.stderr)
            return 1
        used.add(b.bbox().center())
        t.shapes(layer).insert(db.Text(label, db.Trans(b.bbox().center().x, b.bbox().center().y)))
    tmp = a.out + ".tmp.gds"
    out.write(tmp)
    os.replace(tmp, a.out)
    print(f"merged {os.path.basename(a.deff)} + {len(a.gds)} GDS -> {a.out} ({sum(1 for _ in out.each_cell())} cells, "
          f"{len(placed)} pads, {len(bonds)} bond pads labelled{', pads swapped: ' + ' '.join(a.swap) if a.swap else ''})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
