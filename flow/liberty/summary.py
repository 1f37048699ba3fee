#!/usr/bin/env python3
"""Markdown tables for reports/cmos-lib.md from the committed Liberty files and the kit's:
areas against the nearest kit cells, typ delays at a nominal point against the kit's nearest
arcs, setup/hold, pin capacitances, leakage.

  summary.py [--lib-dir lib/liberty] [--meta build/liberty/char_meta.json]

--meta (written by make_lib.py next to its work folder) adds the characterisation's counts and
wall time; when given it must exist (exit 2), nothing is printed in its place.
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
from check_arcs import group_body, interp, lib_table  # noqa: E402

SLEW_N, LOAD_N = 0.0966, 0.0234      # nominal point of the delay table


def attr(text, cell, key):
    c = group_body(text, text.index(f"cell ({cell})"))
    return float(re.search(rf"\b{key} : ([-0-9.e]+);", c).group(1))


def pin_attr(text, cell, pin, key):
    c = group_body(text, text.index(f"cell ({cell})"))
    p = group_body(c, c.index(f"pin ({pin})"))
    return float(re.search(rf"\b{key} : ([-0-9.e]+);", p).group(1))


def cons(text, cell, pin, related, ttype, rf):
    c = group_body(text, text.index(f"cell ({cell})"))
    p = group_body(c, c.index(f"pin ({pin})"))
    for m in re.finditer(r"timing \(\)", p):
        t = group_body(p, m.start())
        if f'related_pin : "{related}";' in t and f"timing_type : {ttype};" in t and f"{rf}_constraint" in t:
            body = group_body(t, t.index(f"{rf}_constraint"))
            vals = [float(x) for x in re.findall(r"[-0-9.eE+]+", re.search(r"values \((.*?)\);", body, re.S).group(1))]
            return vals
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--lib-dir", default=os.path.join(C.ROOT, "lib/liberty"))
    ap.add_argument("--meta", help="char_meta.json of the characterisation run (make_lib.py --work DIR)")
    a = ap.parse_args()
    if a.meta and not os.path.isfile(a.meta):
        C._fail(f"summary.py: {a.meta} missing")
    for c in C.CORNERS:
        for f in (os.path.join(a.lib_dir, f"{C.LIBNAME}_{C.CORNERS[c][3]}.lib"),
                  os.path.join(C.KIT_LIB_DIR, f"sg13g2_stdcell_{C.CORNERS[c][3]}.lib")):
            if not os.path.isfile(f):
                C._fail(f"summary.py: {f} missing")
    ours = {c: open(os.path.join(a.lib_dir, f"{C.LIBNAME}_{C.CORNERS[c][3]}.lib")).read() for c in C.CORNERS}
    kit = {c: open(os.path.join(C.KIT_LIB_DIR, f"sg13g2_stdcell_{C.CORNERS[c][3]}.lib")).read() for c in C.CORNERS}
    K = lambda n: "sg13g2_" + n
    print("## Areas\n")
    print("| cell | area (um2) | nearest kit cells (um2) | ratio |")
    print("|---|---|---|---|")
    near = {"if_sync": ["dfrbp_1", "dlhq_1"], "if_sense": ["dlhq_1"], "cmos_icg": ["lgcp_1"], "cmos_clkmux2": ["mux2_1"]}
    for cell in C.CELLS:
        ar = attr(ours["typ"], cell, "area")
        ks = ", ".join(f"{k} {attr(kit['typ'], K(k), 'area'):.2f}" for k in near[cell])
        rs = ", ".join(f"{ar / attr(kit['typ'], K(k), 'area'):.2f} x {k}" for k in near[cell])
        print(f"| {cell} | {ar:.2f} | {ks} | {rs} |")
    print(f"\n## Delays at input slew {SLEW_N} ns, load {LOAD_N} pF (ns), typ / slow / fast\n")
    print("| arc | rise | fall | rise transition | fall transition | kit arc (typ rise / fall) |")
    print("|---|---|---|---|---|---|")
    arcs = [("cmos_icg", "GCLK", "CLK", ("lgcp_1", "GCLK", "CLK")),
            ("if_sync", "Y", "PC", None), ("if_sync", "Y_N", "PC", None),
            ("if_sense", "Q", "EN", ("dlhq_1", "Q", "GATE")), ("if_sense", "Q", "A", ("dlhq_1", "Q", "D")),
            ("if_sense", "Q", "A_N", None),
            ("cmos_clkmux2", "X", "A0", ("mux2_1", "X", "A0")), ("cmos_clkmux2", "X", "A1", ("mux2_1", "X", "A1"))]
    for cell, out, rel, kk in arcs:
        cols = []
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = []
            for c in ("typ", "slow", "fast"):
                try:
                    v.append(f"{interp(*lib_table(ours[c], cell, out, rel, t), SLEW_N, LOAD_N):.3f}")
                except (KeyError, ValueError):
                    v.append("-")
            cols.append(" / ".join(v) if any(x != "-" for x in v) else "-")
        ktxt = "-"
        if kk:
            kc, ko, kr = kk
            kv = [f"{interp(*lib_table(kit['typ'], K(kc), ko, kr, t), SLEW_N, LOAD_N):.3f}" for t in ("cell_rise", "cell_fall")]
            ktxt = f"{kc} {kr}->{ko} {kv[0]} / {kv[1]}"
        print(f"| {cell} {rel}->{out} | {' | '.join(cols)} | {ktxt} |")
    print("\n## Setup / hold (ns), typ, at both slews 0.0186 ns (and 0.516 ns)\n")
    print("| pin | related | check | rise | fall |")
    print("|---|---|---|---|---|")
    cs = [("cmos_icg", "GATE", "CLK", ["setup_rising", "hold_rising"]),
          ("if_sync", "D", "PC", ["setup_rising", "hold_rising", "hold_falling"]),
          ("if_sense", "A", "EN", ["setup_falling", "hold_falling"]),
          ("if_sense", "A_N", "EN", ["setup_falling", "hold_falling"]),
          ("cmos_clkmux2", "S", "A0", ["setup_rising", "hold_rising"]),
          ("cmos_clkmux2", "S", "A1", ["setup_rising", "hold_rising"])]
    for cell, pin, rel, types in cs:
        for t in types:
            r = cons(ours["typ"], cell, pin, rel, t, "rise")
            f = cons(ours["typ"], cell, pin, rel, t, "fall")
            fm = lambda v: f"{v[0]:.3f} ({v[5]:.3f})" if v else "-"
            print(f"| {cell}/{pin} | {rel} | {t} | {fm(r)} | {fm(f)} |")
    print("\n## Input capacitance (pF, typ) and leakage (pW, typ, mean over states)\n")
    print("| cell | pins: capacitance | cell_leakage_power |")
    print("|---|---|---|")
    pins = {"cmos_icg": ["CLK", "GATE"], "if_sync": ["D", "PC"], "if_sense": ["A", "A_N", "EN"],
            "cmos_clkmux2": ["A0", "A1", "S"]}
    for cell in C.CELLS:
        ps = ", ".join(f"{p} {pin_attr(ours['typ'], cell, p, 'capacitance'):.4f}" for p in pins[cell])
        print(f"| {cell} | {ps} | {attr(ours['typ'], cell, 'cell_leakage_power'):.1f} |")
    if a.meta:
        m = json.load(open(a.meta))
        print(f"\nCharacterisation: {m['points']} ngspice points, {m['rounds']} rounds, {m['wall_s']} s wall on "
              f"{m['jobs']} jobs ({m['ngspice']}; {m['extractor'][:60]}...)")


if __name__ == "__main__":
    main()
