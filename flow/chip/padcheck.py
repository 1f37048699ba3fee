#!/usr/bin/env python3
"""Does every pad connect to the net the pad table says? Read from the chip's GDS, not from the
chip's description.

  $PYTHON_EXE padcheck.py --gds build/chip/chip_top.gds --dir build/chip --table docs/chip.md

From the GDS: the top cell's pad instances (their kit cell and where they sit: side and place in
the side's order), the bond pad labels (TopMetal2 text, 134/25), and the metal connectivity of the
drawn layers Metal1..TopMetal2 with their vias (the filler's shapes are on other datatypes and play
no part). The blocks' pins are their own labels in the blocks' GDS (DIR/chain/chain32.gds,
DIR/ref/cmos_ref.gds) moved to where the chip places the block; a pad's core-side pin is the io
LEF's pin port on the pad's core edge.

For every row of the table (docs/chip.md: side and place, bond pad net, kit cell, core net, block
pin): the pad at that place is of that kit cell; the label on its bond pad is that net; its
core-side pin reaches, through metal, exactly the block pins the table gives (and an analog
pad's bond pad reaches them too); a supply pad's pad has no core pin. Prints one line per fault;
exit 0 when none, 1 otherwise, 2 on bad input.
"""
import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)
IO_LEF = pdk.path("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")
METALS = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50),
          ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126), ("TopVia2", 133), ("TopMetal2", 134)]
GDS_LAYER = {name: num for name, num in METALS}
CORE_PIN = {"sg13g2_IOPadIn": "p2c", "sg13g2_IOPadOut4mA": "c2p", "sg13g2_IOPadAnalog": "pad"}
BLOCKS = {"u_chain": ("chain32", os.path.join("chain", "chain32.gds")),
          "u_ref": ("cmos_ref", os.path.join("ref", "cmos_ref.gds"))}


def read_table(path):
    """Rows of the pad table in docs/chip.md (between the 'pad table' markers)."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"<!-- pad table -->(.*?)<!-- end pad table -->", text, re.S)
    if not m:
        raise SystemExit(f"padcheck.py: {path}: no pad table (<!-- pad table --> ... <!-- end pad table -->)")
    rows = []
    for line in m.group(1).splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 8 or not cells[0].isdigit():
            continue
        side, place = cells[1].split()
        pins = [] if cells[6] in ("-", "") else [p.strip() for p in cells[6].split(",")]
        rows.append({"side": side, "place": int(place), "net": cells[2], "cell": cells[3], "core": cells[5], "pins": pins})
    if not rows:
        raise SystemExit(f"padcheck.py: {path}: the pad table has no rows")
    return rows


def lef_pins(path):
    """macro -> (size (w, h) in dbu, {pin: [(layer, box)]})."""
    out = {}
    with open(path) as f:
        text = f.read()
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, re.S | re.M):
        body = m.group(2)
        sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        pins = {}
        for pm in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", body, re.S | re.M):
            rects, layer = [], None
            for tok in re.finditer(r"LAYER (\S+)|RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pm.group(2)):
                if tok.group(1):
                    layer = tok.group(1)
                else:
                    v = [round(float(tok.group(k)) * 1000) for k in range(2, 6)]
                    rects.append((layer, db.Box(*v)))
            pins[pm.group(1)] = rects
        out[m.group(1)] = ((round(float(sz.group(1)) * 1000), round(float(sz.group(2)) * 1000)), pins)
    return out


def block_labels(path, top):
    """{pin: [(layer name, point)]} from the block's own GDS labels (<metal>/25) in its top cell."""
    ly = db.Layout()
    ly.read(path)
    c = ly.cell(top)
    if c is None:
        raise SystemExit(f"padcheck.py: no cell {top} in {path}")
    out = {}
    for name, num in METALS:
        li = ly.find_layer(num, 25)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text.string, []).append((name, db.Point(s.text.x, s.text.y)))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--table", required=True)
    a = ap.parse_args()
    for p in (a.gds, a.table):
        if not os.path.exists(p):
            print(f"padcheck.py: no such file: {p}", file=sys.stderr)
            return 2
    rows = read_table(a.table)
    io = lef_pins(IO_LEF)
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.top_cells()[0] if len(ly.top_cells()) == 1 else ly.cell("chip_top")
    # pads and blocks of the top cell
    pads, blocks = [], {}
    for inst in top.each_inst():
        name = inst.cell.name
        if name in io and name.startswith("sg13g2_IOPad"):
            (w, h), _ = io[name]
            pads.append((name, inst.trans, db.Box(0, 0, w, h).transformed(inst.trans)))
        for bname, (bcell, _) in BLOCKS.items():
            if name == bcell:
                blocks[bname] = inst.trans
    bonds = [inst.bbox() for inst in top.each_inst() if inst.cell.name.startswith("bondpad")]
    die = top.bbox()
    cx, cy = die.center().x, die.center().y

    def side_of(box):
        c = box.center()
        dx, dy = c.x - cx, c.y - cy
        if abs(dy) >= abs(dx):
            return "south" if dy < 0 else "north"
        return "west" if dx < 0 else "east"

    by_side = {}
    for p in pads:
        by_side.setdefault(side_of(p[2]), []).append(p)
    for s, lst in by_side.items():  # south/north left to right, east/west bottom to top
        lst.sort(key=lambda p: p[2].center().x if s in ("south", "north") else p[2].center().y)
    # bond pad labels
    li_txt = ly.find_layer(134, 25)
    labels = []
    if li_txt is not None:
        labels = [(s.text.string, db.Point(s.text.x, s.text.y)) for s in top.shapes(li_txt).each() if s.is_text()]
    # metal connectivity of the drawn layers
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {name: l2n.make_layer(ly.layer(num, 0), name) for name, num in METALS}
    for name, _ in METALS:
        l2n.connect(regs[name])
    for (m1, _), (v, _), (m2, _) in zip(METALS[0::2], METALS[1::2], METALS[2::2]):
        l2n.connect(regs[m1], regs[v])
        l2n.connect(regs[v], regs[m2])
    l2n.extract_netlist()

    def net_at(layer, point):
        n = l2n.probe_net(regs[layer], db.DPoint(point.x * ly.dbu, point.y * ly.dbu))
        return n.cluster_id if n is not None else None

    # every block pin's net
    pin_net = {}
    for bname, (bcell, rel) in BLOCKS.items():
        if bname not in blocks:
            print(f"padcheck.py: block {bcell} ({bname}) is not in the chip's top cell", file=sys.stderr)
            return 1
        for pin, places in block_labels(os.path.join(a.dir, rel), bcell).items():
            nets = {net_at(layer, blocks[bname] * pt) for layer, pt in places} - {None}
            pin_net[f"{bname}.{pin}"] = nets
    faults = []
    for r in rows:
        lst = by_side.get(r["side"], [])
        where = f"{r['side']} {r['place']}"
        if r["place"] < 1 or r["place"] > len(lst):
            faults.append(f"{where}: no pad there (the side holds {len(lst)})")
            continue
        cell, trans, box = lst[r["place"] - 1]
        if cell != r["cell"]:
            faults.append(f"{where}: pad is {cell}, the table says {r['cell']}")
        # the bond pad next to this pad and its label
        near = [b for b in bonds if b.enlarged(1000, 1000).overlaps(box) or b.enlarged(1000, 1000).touches(box)]
        if len(near) != 1:
            faults.append(f"{where}: {len(near)} bond pads beside the pad")
            continue
        texts = [t for t, p in labels if near[0].contains(p)]
        if texts != [r["net"]]:
            faults.append(f"{where}: bond pad label {texts or 'missing'}, the table says {r['net']}")
        want = set(r["pins"])
        pin = CORE_PIN.get(cell)
        if pin is None:
            if want:
                faults.append(f"{where}: a supply pad ({cell}) has no core pin, the table gives {', '.join(sorted(want))}")
            continue
        ports = [(layer, bx) for layer, bx in io[cell][1][pin] if bx.top >= io[cell][0][1] - 1000]
        if not ports:
            faults.append(f"{where}: {cell}.{pin} has no port on the core edge in the io LEF")
            continue
        layer, bx = ports[0]
        core = net_at(layer, trans * bx.center())
        reached = {p for p, nets in pin_net.items() if core is not None and core in nets}
        if reached != want:
            faults.append(f"{where} ({r['net']}): core pin {pin} reaches {', '.join(sorted(reached)) or 'no block pin'}, "
                          f"the table says {', '.join(sorted(want)) or 'none'}")
        if cell == "sg13g2_IOPadAnalog" and core is not None:
            bnet = net_at("TopMetal2", near[0].center())
            if bnet != core:
                faults.append(f"{where} ({r['net']}): the bond pad's metal does not reach the pad's core pin")
    for f in faults:
        print(f"padcheck: {f}")
    n_pads = len(pads)
    if len(rows) != n_pads:
        faults.append(f"the table has {len(rows)} pads, the chip {n_pads}")
        print(f"padcheck: the table has {len(rows)} pads, the chip {n_pads}")
    print(f"padcheck: {n_pads} pads, {len(rows)} table rows, {len(faults)} fault(s)")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
