#!/usr/bin/env python3
"""The kit comparison (reports/vs-kit.md): each PFAL logic cell against the kit's nearest CMOS
cell(s), simulated from the kit's own cell netlist in the same bench style (drivers and load of
real cells, the same frequencies and data pattern, 1.2 V typ): energy per cycle and area.

  vs_kit.py [--table lib/char/typ.csv] [--out build/vs-kit] [--report reports/vs-kit.md]
"""
import argparse
import csv
import json
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import measure  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
KIT_LEF = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def kit_area(cell):
    name = None
    with open(KIT_LEF) as f:
        for line in f:
            w = line.split()
            if len(w) >= 2 and w[0] == "MACRO":
                name = w[1]
            if name == cell and w and w[0] == "SIZE":
                return float(w[1]) * float(w[3])
    return float("nan")


def kit_energy(wr, info):
    T = info["T"]
    t, (y, p) = measure.read_wrdata(wr, 2)
    t0, t1 = bench.SETTLE * T, (bench.SETTLE + bench.MEASURE) * T
    e = 0.0
    for i in range(1, len(t)):
        if t[i - 1] >= t0 and t[i] <= t1:
            e += 0.5 * (p[i - 1] + p[i]) * (t[i] - t[i - 1])
    return e / bench.MEASURE * 1e15


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    root = bench.ROOT
    ap.add_argument("--table", default=os.path.join(root, "lib", "char", "typ.csv"))
    ap.add_argument("--cells-json", default=os.path.join(root, "build", "cells", "cells.json"))
    ap.add_argument("--out", default=os.path.join(root, "build", "vs-kit"))
    ap.add_argument("--report", default=os.path.join(root, "reports", "vs-kit.md"))
    a = ap.parse_args()
    ours = {}
    with open(a.table) as f:
        for r in csv.DictReader(f):
            if float(r["load_ff"]) == 0:
                ours[(r["cell"], float(r["freq_mhz"]))] = (float(r["energy_fj"]), r["extractor"])
    with open(a.cells_json) as f:
        areas = {c["name"]: c["area_um2"] for c in json.load(f)["cells"]}
    if os.path.isdir(a.out):
        shutil.rmtree(a.out)
    os.makedirs(a.out)
    spiceinit.write(a.out)
    ctl, infos = ["* etchphase kit comparison session", ".control", "set noaskquit"], []
    for cell, kits in bench.KIT_NEAREST.items():
        n = len(kits[0][1])
        for kc, pins, outp in kits:
            for f in bench.FREQS_MHZ:
                stem = f"{kc}_{f}MHz"
                if any(i["stem"] == stem for i in infos):
                    continue
                deck, info = bench.kit_deck(kc, pins, outp, n, "typ", f)
                with open(os.path.join(a.out, stem + ".cir"), "w") as fh:
                    fh.write(deck)
                ctl += bench.kit_control_lines(stem + ".cir", stem + ".txt") + [f"echo ETCHPHASE-DONE {stem}"]
                info["stem"] = stem
                infos.append(info)
    ctl += ["quit", ".endc", ".end"]
    with open(os.path.join(a.out, "session.sp"), "w") as fh:
        fh.write("\n".join(ctl) + "\n")
    t0 = time.time()
    env = pdk.env()
    with open(os.path.join(a.out, "session.log"), "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "session.sp"], cwd=a.out, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        k = 0
        for line in p.stdout:
            log.write(line)
            if line.startswith("ETCHPHASE-DONE"):
                k += 1
                print(f"[kit] {line.split()[1]} ({k}/{len(infos)}, {time.time() - t0:.0f} s)", flush=True)
        if p.wait() != 0 or k != len(infos):
            print(f"vs_kit.py: ngspice failed; see {a.out}/session.log", file=sys.stderr)
            return 1
    kit_e = {(i["cell"], i["f_mhz"]): kit_energy(os.path.join(a.out, i["stem"] + ".txt"), i) for i in infos}
    extractor = sorted({v[1] for v in ours.values()})
    lines = ["# PFAL cells against the kit's nearest CMOS cells",
             "",
             "Energy per cycle at typ (mos_tt, 1.20 V, 25 C), same bench style for both: ideal levels change",
             "once per cycle and walk through every input combination; two stages of real cells drive the cell",
             "under test; one real cell input is its load (PFAL: pfal_buf_x1 on the next phase; CMOS:",
             "sg13g2_buf_1). PFAL energy: its power clock net of recovered charge plus its well supply;",
             "CMOS energy: its VDD supply (switching, short-circuit and leakage over the cycle).",
             f"PFAL numbers: lib/char/typ.csv ({'; '.join(extractor)}). Kit numbers: the kit's cell netlists",
             "(sg13g2_stdcell.spice, schematic with diffusion areas; the kit ships no extracted netlists).",
             "A PFAL cell gives both rails; for two-input functions the kit column also sums the cell and its",
             "complement (e.g. and2_1 + nand2_1), which is what a dual-rail CMOS design would pay.",
             "The PFAL figures take the power clock as an ideal source: the on-chip generator delivers it with",
             "a conversion efficiency well below 100 % (reports/generator.md), which divides them; the system",
             "comparison with the generator included is the chain's (reports/chain.md).",
             "Regenerate: `make vs-kit` (flow/char/vs_kit.py).", "",
             "| PFAL cell | area (um2) | kit cell(s) | area (um2) | f (MHz) | PFAL E (fJ/cycle) | kit E (fJ/cycle) | kit / PFAL |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, kits in bench.KIT_NEAREST.items():
        names = " + ".join(k[0].replace("sg13g2_", "") for k in kits)
        karea = sum(kit_area(k[0]) for k in kits)
        for f in bench.FREQS_MHZ:
            pe = ours.get((cell, float(f)), (float("nan"), ""))[0]
            ke = sum(kit_e[(k[0], f)] for k in kits)
            ratio = ke / pe if pe > 0 else float("nan")
            lines.append(f"| {cell} | {areas.get(cell, float('nan')):.2f} | {names} | {karea:.2f} | {f} | {pe:.3f} | {ke:.3f} | {ratio:.1f} |")
    with open(a.report + ".tmp", "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(a.report + ".tmp", a.report)
    print(f"kit comparison: {len(infos)} kit runs in {time.time() - t0:.0f} s -> {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
