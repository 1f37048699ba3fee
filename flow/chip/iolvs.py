#!/usr/bin/env python3
"""The kit's io cells against the kit's own LVS deck, in the smallest cases (docs/chip.md, "LVS").

  $PYTHON_EXE iolvs.py [--out build/chip-iolvs] [--jobs 3] [--cases alone,leaf,pair,whatif]

Every run is the kit's run_lvs.py (strict ports, flat; never --ignore_top_ports_mismatch), the
verdict from "Congratulations! Netlists match." in its log. The schematic is the kit's io CDL as the
chip reads it (flow/chip/chip.py io_netlist: syntax only, no device or connection changed); the
layout is the kit's io GDS as shipped, with the pin labels (<metal>/25) of the subcells removed as
flow/chip/merge_top.py removes them in the chip (the strict-port check would otherwise join them into
the port names: "anode|cathode|pad").

Cases:
  alone   each io cell the chip places (desc.PADS and the corner), alone; its substrate an inner net
  leaf    sg13g2_RCClampResistor and sg13g2_SecondaryProtection alone (their rppd resistors) and the
          PolyRes (128/0) shapes in each: the deck extracts rppd only under PolyRes
  pair    two abutting pads as the ring places them (80 um pitch), ring nets labelled at the top:
          IOPadOut4mA | IOPadIn, IOPadIOVss | IOPadVss
  whatif  of the alone and pair cases run; NOT a verdict on anything: the same cases with the two
          parameters the kit's netlist and the kit's deck disagree on set to what the deck
          measures (every ptap1's A and Perim: the layout's totals per tie net; ps=0 on the clamps'
          rppd, which the deck gives a resistor without bends). A case that then matches differs
          from the kit's netlist in those parameters only. One planted fault: the IOVss | Vss
          pair's what-if with iovss and vss swapped on the first pad must not match.
Writes OUT/iolvs.json and OUT/iolvs.md (one row per run). Exit 0 when every run finished (whatever
the verdicts), 1 when a run did not finish, 2 on bad input.
"""
import argparse
import collections
import concurrent.futures as cf
import json
import os
import re
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import chip  # noqa: E402
import desc  # noqa: E402
import kit  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    db = None

IO_GDS = os.path.join(chip.KIT_IO, "gds", "sg13g2_io.gds")
IO_LEF = os.path.join(chip.KIT_IO, "lef", "sg13g2_io.lef")
LEAVES = ["sg13g2_RCClampResistor", "sg13g2_SecondaryProtection"]
PAIRS = {"pair_Out4mA_In": ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"),
         "pair_IOVss_Vss": ("sg13g2_IOPadIOVss", "sg13g2_IOPadVss")}
# where the ring nets are labelled at the pair's top (Metal3, inside the LEF pins' rails)
RING_LABELS = [("iovdd", 100.0), ("iovss", 20.0), ("vdd", 170.0), ("vss", 150.0)]
CLAMPS = ("sg13g2_Clamp_N20N0D", "sg13g2_Clamp_P20N0D")


def layout(cells, name, out, labels=False):
    """A GDS with top cell `name`: the kit cell itself (one cell) or the cells side by side at
    80 um; subcell pin labels removed; ring labels at the top when asked."""
    src = db.Layout()
    src.read(IO_GDS)
    ly = db.Layout()
    ly.dbu = src.dbu
    if len(cells) == 1:
        top = ly.create_cell(name)
        top.copy_tree(src.cell(cells[0]))
    else:
        top = ly.create_cell(name)
        for i, c in enumerate(cells):
            sub = ly.create_cell(c)
            sub.copy_tree(src.cell(c))
            top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Point(round(i * desc.PAD_W / ly.dbu), 0))))
    for c in ly.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype == 25:
                for s in [s for s in c.shapes(li).each() if s.is_text()]:
                    c.shapes(li).erase(s)
    if labels:
        li = ly.layer(30, 25)
        for net, y in RING_LABELS:
            top.shapes(li).insert(db.Text(net, db.Trans(round(desc.PAD_W / 2 / ly.dbu), round(y / ly.dbu))))
    path = os.path.join(out, name + ".gds")
    ly.write(path)
    return path


def polyres_shapes(cell):
    src = db.Layout()
    src.read(IO_GDS)
    li = src.find_layer(128, 0)
    return 0 if li is None else db.Region(src.cell(cell).begin_shapes_rec(li)).count()


def netlist(top, pair=None, whatif=None, swap=False):
    """The schematic: the kit's io netlist as chip.io_netlist reads it; for a pair a top written
    here; what-if: ptap1 A/Perim zeroed and the layout's totals added at the top, clamps' ps=0."""
    text = chip.io_netlist(internal_sub=None if pair else top)
    if pair:
        a, b = PAIRS[top]
        pins = {c: re.search(rf"^\.SUBCKT {c} (.*)$", text, re.M).group(1).split() for c in (a, b)}

        def conn(c, k):  # ring nets and the substrate shared, every other pin its own net
            p = pins[c][k]
            return p if p in ("iovdd", "iovss", "vdd", "vss", "sub!") else f"{c}_{p}"
        ports = ["iovdd", "iovss", "vss"] + (["vdd"] if "Out4mA" in top else [])
        L = [f".SUBCKT {top} " + " ".join(ports)]
        for n, c in (("A", a), ("B", b)):
            nets = [conn(c, k) for k in range(len(pins[c]))]
            if swap and n == "A":
                nets = [{"iovss": "vss", "vss": "iovss"}.get(x, x) for x in nets]
            L.append(f"X{n} " + " ".join(nets) + f" / {c}")
        text += "\n".join(L) + "\n.ENDS\n"
    if whatif is not None:
        text = re.sub(r"^(RX\S+ \S+ \S+ ptap1 .*?)A=\S+ Perim=\S+", r"\1A=0 Perim=0", text, flags=re.M)
        for c in CLAMPS:
            text = re.sub(rf"(^\.SUBCKT {c} .*?^\.ENDS)", lambda m: m.group(1).replace("ps=180n", "ps=0"), text,
                          flags=re.M | re.S)
        add = [f"RWHATIF{i} {tie} sub! ptap1 A={a:.10g}p Perim={p:.10g}u" for i, (tie, (a, p)) in enumerate(sorted(whatif.items()))]
        m = re.search(rf"(^\.SUBCKT {top}\b.*?)(^\.ENDS)", text, re.M | re.S)
        text = text[:m.end(1)] + "\n".join(add) + "\n" + text[m.end(1):]
    return text


def ptap_totals(cir):
    """The extracted netlist's ptap1 devices: {tie net: (A pm2, P um)} summed. A net the layout of
    a cell alone has in pieces (iovss, iovss$1: joined through the neighbours in the ring) counts
    under its name."""
    tot = collections.defaultdict(lambda: [0.0, 0.0])
    with open(cir) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for m in re.finditer(r"^R\S*\s+(\S+)\s+\S+\s+ptap1\s+A=([\d.eE+-]+)p\s+P=([\d.eE+-]+)u", text, re.M):
        tie = re.sub(r"\$\d+$", "", m.group(1))
        tot[tie][0] += float(m.group(2))
        tot[tie][1] += float(m.group(3))
    return {k: tuple(v) for k, v in tot.items()}


def differences(lvsdb):
    """Device and net pairs that do not match, by device class (from the LVS database)."""
    l = db.LayoutVsSchematic()
    l.read(lvsdb)
    x = l.xref()
    st = db.NetlistCrossReference
    lo, sc, par, nets, devs = collections.Counter(), collections.Counter(), collections.Counter(), 0, 0
    for cp in x.each_circuit_pair():
        for dp in x.each_device_pair(cp):
            devs += 1
            if dp.status() == st.Match:
                continue
            a, b = dp.first(), dp.second()
            if a and b:
                par[a.device_class().name.lower()] += 1
            elif a:
                lo[a.device_class().name.lower()] += 1
            else:
                sc[b.device_class().name.lower()] += 1
        nets += sum(1 for n in x.each_net_pair(cp) if n.status() != st.Match)
    return {"device_pairs": devs, "layout_only": dict(lo), "schematic_only": dict(sc), "paired_differing": dict(par),
            "nets_unmatched": nets}


def rppd_count(text, top=None):
    """rppd resistors: in an extracted netlist (top None), or in subcircuit `top` of a CDL."""
    if top:
        text = re.search(rf"^\.SUBCKT {top}\b.*?^\.ENDS", text, re.M | re.S).group(0)
    return len(re.findall(r"^R\S*\s.*\brppd\b", text, re.M | re.I))


def lvs_case(out, case, top, gds, cdl_text):
    d = os.path.join(out, case)
    os.makedirs(d, exist_ok=True)
    cdl = os.path.join(d, top + ".cdl")
    with open(cdl, "w") as f:
        f.write(cdl_text)
    verdict, secs = kit.lvs(gds, cdl, top, os.path.join(d, "lvs"))
    res = {"case": case, "top": top, "verdict": verdict, "s": round(secs, 1)}
    lvsdb = os.path.join(d, "lvs", top + ".lvsdb")
    cir = os.path.join(d, "lvs", top + "_extracted.cir")
    if verdict == "error" or not os.path.isfile(lvsdb):
        return res
    res.update(differences(lvsdb))
    res["ptap_layout"] = ptap_totals(cir)
    with open(cir) as f:
        res["rppd_layout"] = rppd_count(f.read())
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "chip-iolvs"))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--cases", default="alone,leaf,pair,whatif")
    a = ap.parse_args()
    cases = set(a.cases.split(","))
    if not cases <= {"alone", "leaf", "pair", "whatif"}:
        print(f"iolvs.py: unknown case in --cases {a.cases}", file=sys.stderr)
        return 2
    if db is None:
        print("iolvs.py: needs the klayout module (run it with $PYTHON_EXE)", file=sys.stderr)
        return 2
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    cells = sorted({p[4] for p in desc.pads()} | {"sg13g2_Corner"})
    jobs = []  # (case, top, gds, cdl text, whatif-able)
    if "alone" in cases:
        for c in cells:
            jobs.append(("alone", c, layout([c], c, out), netlist(c)))
    if "leaf" in cases:
        for c in LEAVES:
            jobs.append(("leaf", c, layout([c], c, out), netlist(c)))
    if "pair" in cases:
        for name, pc in PAIRS.items():
            jobs.append(("pair", name, layout(list(pc), name, out, labels=True), netlist(name, pair=True)))
    results = []
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(lvs_case, out, f"{case}_{top}", top, gds, text): (case, top, gds) for case, top, gds, text in jobs}
        for fu in cf.as_completed(futs):
            r = fu.result()
            case, top, gds = futs[fu]
            r["kind"] = case
            if case == "leaf":
                r["polyres_shapes"] = polyres_shapes(top)
                r["rppd_schematic"] = rppd_count(netlist(top), top)
            results.append(r)
            print(f"[{r['case']}] {r['verdict']} ({r['s']} s)", flush=True)
        if "whatif" in cases:
            wj = []
            for r in results:
                if r["kind"] in ("alone", "pair") and "ptap_layout" in r:
                    pair = r["kind"] == "pair"
                    gds = os.path.join(out, r["top"] + ".gds")
                    wj.append((f"whatif_{r['top']}", r["top"], gds, netlist(r["top"], pair=pair, whatif=r["ptap_layout"])))
                    if r["top"] == "pair_IOVss_Vss":
                        wj.append((f"whatif_fault_{r['top']}", r["top"], gds,
                                   netlist(r["top"], pair=True, whatif=r["ptap_layout"], swap=True)))
            futs = {ex.submit(lvs_case, out, case, top, gds, text): case for case, top, gds, text in wj}
            for fu in cf.as_completed(futs):
                r = fu.result()
                r["kind"] = "whatif"
                results.append(r)
                print(f"[{r['case']}] {r['verdict']} ({r['s']} s)", flush=True)
    order = {"alone": 0, "leaf": 1, "pair": 2, "whatif": 3}
    results.sort(key=lambda r: (order[r["kind"]], r["case"]))
    with open(os.path.join(out, "iolvs.json"), "w") as f:
        json.dump({"runs": results, "total_s": round(time.time() - t0, 1)}, f, indent=1)
    fmt = lambda d: ", ".join(f"{k} {v}" for k, v in sorted(d.items())) or "-"
    L = ["| case | kit LVS | layout only | schematic only | paired, parameters differ | nets not matched | s |",
         "|---|---|---|---|---|---|---|"]
    for r in results:
        L.append(f"| {r['case']} | {r['verdict']} | {fmt(r.get('layout_only', {}))} | {fmt(r.get('schematic_only', {}))} | "
                 f"{fmt(r.get('paired_differing', {}))} | {r.get('nets_unmatched', '-')} | {r['s']} |")
    for r in results:
        if r["kind"] == "leaf":
            L.append(f"\n{r['top']}: PolyRes (128/0) shapes {r['polyres_shapes']}; rppd in the kit's netlist "
                     f"{r['rppd_schematic']}, extracted by the kit's deck {r.get('rppd_layout', '-')}")
    text = "\n".join(L) + "\n"
    with open(os.path.join(out, "iolvs.md"), "w") as f:
        f.write(text)
    print(text + f"({round(time.time() - t0)} s; {out}/iolvs.json)")
    return 1 if any(r["verdict"] == "error" for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
