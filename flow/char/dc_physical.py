#!/usr/bin/env python3
"""DC test of the double-height cells without logic (adb_tap, adb_fill_N, adb_decap_N), on their
Magic-extracted netlists, in ngspice with the kit's models: one ngspice session per corner (every
cell in one deck, each on a supply of its own), the corners in parallel.

  dc_physical.py [--corner typ,slow] [--cells a,b] [--extract-dir build/extract]
                 [--out build/dc_physical] [--table lib/char/physical.csv]

Per cell and corner:
  - leakage: the DC current from VDD (the well bias) to VSS at the corner's supply (operating
    point), with the well tied to VDD and the substrate and the four phase tracks to VSS;
  - capacitance VDD-VSS: small-signal at 1 MHz around that bias, C = -Im(I(VDD)) / (2 pi f).
The kit's sg13g2_decap_4 and sg13g2_decap_8 (its schematic netlists) run in the same session as
the reference for the decaps' leakage per capacitance.
Stated limits (docs/characterisation.md, "Cells without logic"):
  - VDD and VSS are separate nets of the extracted cell (a short merges them);
  - cells without devices (tap, fill): leakage below 1 pA (nothing may conduct);
  - adb_decap_N: capacitance at least DECAP_MIN_FF_PER_UM2 x the area of its two gates
    (W x L from the cell's CDL: the gates are connected, not floating), adb_decap_8 above
    adb_decap_4, and leakage per fF at most LEAK_PER_FF_VS_KIT times the kit's sg13g2_decap_4 at
    the same corner (both are thin-oxide MOS capacitors whose gate tunnelling is the leakage).
Exit 1 when a limit is missed (a line per miss naming the cell, corner and figure), 2 on bad input.
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

ROOT = bench.ROOT
PDK_ROOT = pdk.PDK_ROOT
PHYSICAL = ["adb_tap", "adb_fill_1", "adb_fill_2", "adb_fill_4", "adb_decap_4", "adb_decap_8"]
F_AC = 1e6
LEAK_MAX_NODEV = 1e-12        # A: a cell without devices conducts nothing
DECAP_MIN_FF_PER_UM2 = 5.0    # fF per um2 of gate; a connected thin-oxide sg13_lv gate gives about 2.5x that
LEAK_PER_FF_VS_KIT = 2.0      # decap leakage per fF against the kit's decap_4
KIT = ["sg13g2_decap_4", "sg13g2_decap_8"]
CELL_H_UM = 7.56
SITES = {"adb_tap": 2, "adb_fill_1": 1, "adb_fill_2": 2, "adb_fill_4": 4, "adb_decap_4": 4, "adb_decap_8": 8}


def gate_area_um2(cell):
    """Sum of W x L over the cell's hand-written CDL (the schematic, not the layout)."""
    total = 0.0
    with open(os.path.join(ROOT, "cdl", cell + ".cdl")) as f:
        for line in f:
            if line[:1] in "Mm":
                w = re.search(r"\bw=([\d.]+)u", line)
                l = re.search(r"\bl=([\d.]+)u", line)
                m = re.search(r"\bm=(\d+)", line)
                total += float(w.group(1)) * float(l.group(1)) * (int(m.group(1)) if m else 1)
    return total


def subckt(path):
    with open(path) as f:
        text = f.read()
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not head:
        raise ValueError(f"{path}: no .subckt line")
    ports = head.group(2).split()
    return bench.post_layout(text), ports


def deck(cells, netlists, corner):
    section, vdd, temp = bench.CORNERS[corner]
    lines = [f"* etchphase DC test of the cells without logic at {corner} ({section}, {vdd} V, {temp} C)",
             f".lib cornerMOSlv.lib {section}", f".temp {temp}"]
    lines.append(".include sg13g2_stdcell.spice")
    for k in KIT:
        lines += [f"V_{k} vdd_{k} 0 DC {vdd} AC 1", f"X_{k} vdd_{k} 0 {k}"]
    for c in cells:
        body, ports = netlists[c]
        lines.append(body)
        # Well to the cell's VDD, substrate and phase tracks to ground: as in a row at rest.
        nets = {"VDD": f"vdd_{c}", "VNW": f"vdd_{c}"}
        lines.append(f"V_{c} vdd_{c} 0 DC {vdd} AC 1")
        lines.append(f"X_{c} " + " ".join(nets.get(p, "0") for p in ports) + f" {c}")
    lines += [".control", "set noaskquit", "op"]
    lines += [f"echo ETCH-OP {c} $&i(v_{c})" for c in cells + KIT]
    lines += [f"ac lin 1 {F_AC:g} {F_AC:g}"]
    for c in cells + KIT:
        v = c.replace("adb_", "").replace("sg13g2_", "kit_")
        lines += [f"let im_{v} = imag(i(v_{c}))", f"echo ETCH-AC {c} $&im_{v}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(corner, cells, netlists, out):
    d = os.path.join(out, corner)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    spiceinit.write(d)
    with open(os.path.join(d, "dc.sp"), "w") as f:
        f.write(deck(cells, netlists, corner))
    env = pdk.env()
    p = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=d, env=env, capture_output=True, text=True, timeout=600)
    with open(os.path.join(d, "dc.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    got = {}
    for line in p.stdout.splitlines():
        m = re.match(r"ETCH-(OP|AC) (\S+) (\S+)", line.strip())
        if m:
            got.setdefault(m.group(2), {})[m.group(1)] = float(m.group(3))
    cells = cells + KIT
    missing = [c for c in cells if set(got.get(c, {})) != {"OP", "AC"}]
    if p.returncode != 0 or missing:
        raise RuntimeError(f"ngspice exited {p.returncode}, no result for {missing}; see {d}/dc.log")
    rows = []
    for c in cells:
        leak = -got[c]["OP"]                 # current out of the supply's + terminal into the cell
        cap = -got[c]["AC"] / (2 * math.pi * F_AC)
        rows.append({"cell": c, "corner": corner, "leak_a": leak, "cap_f": cap})
    return rows


def pa(amps):
    """Picoamps to 3 decimals, without a negative zero."""
    s = f"{amps * 1e12:.3f}"
    return "0.000" if s == "-0.000" else s


def check(rows, shorted):
    misses = [f"{c}: VDD and VSS are one net in the extracted cell (a short between the rails)" for c in shorted]
    by = {(r["cell"], r["corner"]): r for r in rows}
    for r in rows:
        c, corner = r["cell"], r["corner"]
        if c in KIT:
            continue
        if not c.startswith("adb_decap"):
            if not abs(r["leak_a"]) < LEAK_MAX_NODEV:
                misses.append(f"{c} {corner}: leakage {r['leak_a']:.3e} A, a cell without devices must stay below "
                              f"{LEAK_MAX_NODEV:.0e} A")
            continue
        cmin = DECAP_MIN_FF_PER_UM2 * gate_area_um2(c) * 1e-15
        if not r["cap_f"] >= cmin:
            misses.append(f"{c} {corner}: capacitance {r['cap_f'] * 1e15:.2f} fF below {cmin * 1e15:.2f} fF "
                          f"({DECAP_MIN_FF_PER_UM2:g} fF/um2 x {gate_area_um2(c):.2f} um2 of gate)")
        k = by[("sg13g2_decap_4", corner)]
        lim = LEAK_PER_FF_VS_KIT * k["leak_a"] / k["cap_f"]
        if not (r["cap_f"] > 0 and r["leak_a"] / r["cap_f"] <= lim):
            misses.append(f"{c} {corner}: leakage {r['leak_a'] * 1e12:.1f} pA for {r['cap_f'] * 1e15:.2f} fF = "
                          f"{r['leak_a'] / max(r['cap_f'], 1e-18) * 1e-3:.1f} pA/fF, above {LEAK_PER_FF_VS_KIT:g} x the kit "
                          f"decap_4's {k['leak_a'] / k['cap_f'] * 1e-3:.1f} pA/fF")
    for corner in {r["corner"] for r in rows}:
        a, b = by.get(("adb_decap_4", corner)), by.get(("adb_decap_8", corner))
        if a and b and not b["cap_f"] > a["cap_f"]:
            misses.append(f"adb_decap_8 {corner}: {b['cap_f'] * 1e15:.2f} fF, not above adb_decap_4's "
                          f"{a['cap_f'] * 1e15:.2f} fF")
    return misses


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--cells", default=",".join(PHYSICAL))
    ap.add_argument("--extract-dir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "dc_physical"))
    ap.add_argument("--table", help="write the table (CSV) here")
    a = ap.parse_args()
    corners = [c for c in a.corner.split(",") if c]
    cells = [c for c in a.cells.split(",") if c]
    bad = [c for c in corners if c not in bench.CORNERS] + [c for c in cells if c not in PHYSICAL]
    if bad:
        print(f"dc_physical.py: unknown corner or cell: {', '.join(bad)} (corners {list(bench.CORNERS)}, "
              f"cells {PHYSICAL})", file=sys.stderr)
        return 2
    netlists = {}
    for c in cells:
        path = os.path.join(a.extract_dir, c + ".spice")
        if not os.path.isfile(path):
            print(f"dc_physical.py: {c}: no extracted netlist {path} (run make extract)", file=sys.stderr)
            return 2
        netlists[c] = subckt(path)
    # A short between the rails leaves one of them out of the extracted cell's ports.
    shorted = [c for c in cells if not {"VDD", "VSS"} <= set(netlists[c][1])]
    cells = [c for c in cells if c not in shorted]
    os.makedirs(a.out, exist_ok=True)
    t0 = time.time()
    results, errors = bench.per_corner(corners, lambda corner: run_corner(corner, cells, netlists, a.out)
                                       if cells else [])
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1
    rows = [r for c in corners for r in results[c]]
    for r in rows:
        print(f"[{r['corner']}] {r['cell']}: leakage {pa(r['leak_a'])} pA, C(VDD-VSS) {r['cap_f'] * 1e15:.2f} fF"
              + (f", {r['leak_a'] / r['cap_f'] * 1e-3:.1f} pA/fF" if r["cap_f"] > 1e-15 else ""), flush=True)
    if a.table:
        path = a.table
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path + ".tmp", "w", newline="") as f:
            w = csv.writer(f, lineterminator="\n")
            w.writerow(["cell", "corner", "leakage_pa", "cap_vdd_vss_ff", "extractor"])
            for r in rows:
                w.writerow([r["cell"], r["corner"], pa(r["leak_a"]), f"{r['cap_f'] * 1e15:.2f}",
                            "kit schematic netlist (reference)" if r["cell"] in KIT else
                            "Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0"])
        os.replace(path + ".tmp", path)
    misses = check(rows, shorted)
    for m in misses:
        print(f"DC FAIL {m}", file=sys.stderr)
    print(f"{len(corners)} corner(s), {len(cells) + len(shorted)} cell(s): {len(misses)} limit(s) missed, "
          f"{time.time() - t0:.1f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
