#!/usr/bin/env python3
"""Liberty of the generator's row cells pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv and pcg_q4_trim
(issue 11: they join the routed CMOS block like the other row cells; issue 21: the four-phase generator
core; issue 22: its tanks' trim).

  pcg_lib.py [--corners typ,slow,fast] [--jobs N] [--work build/liberty_pcg] [--out-dir lib/liberty]
                     draw, extract (Magic, C only, checked against cdl/), characterise (ngspice),
                     write lib/liberty/etchphase_pcg_tables.json and etchphase_pcg_<corner>.lib
  pcg_lib.py --from-tables [F] [--out-dir D]   write the Liberty from a tables JSON only
  (every run also writes the Verilog models lib/verilog/etchphase_pcg.v, or --verilog F)
  pcg_lib.py --check-regen [--corners typ] --work W   characterise anew into W and compare the
                     tables (within 0.5 %) and the Liberty written from them with the committed files

The benches are flow/liberty's (common.py decks and Runner, cells.py's arc, toggle and leakage
tasks, the kit's 7x7 slew/load indices): this file only describes the five cells.
  pcg_drv        an inverter (IN -> OUT, negative unate): delay, transition and energy tables,
                 IN's capacitance with OUT switching, leakage with IN low and high.
  pcg_clamp_gs   PH (inout; the phase line it clamps; its devices are off between the rails):
                 capacitance from PH toggling 0 -> VDD -> 0, leakage with PH low and high.
  pcg_clamp_ref  PH as above with VREFP at VDD and VREFN at 0 (both devices off); VREFP and
                 VREFN capacitance (gate charge) from their own toggles; leakage.
  pcg_q4_hv      PC0..PC3 (inout; the four phase lines, the two inductors' ends). Line k is driven
                 by its own inverter, whose gate follows line k+2 through a rhigh resistor: with the
                 other lines held, that inverter conducts whenever line k is away from the rail it
                 drives, and a toggle's charge would hold that current. So a line's capacitance is
                 measured small-signal instead: the three other lines held at VDD/2 (the lines'
                 mean in operation), line k at a DC bias, an AC analysis at Q4_F (1 MHz, far below
                 the gate nodes' RC corner, about 50 MHz: the capacitors CQ and the far inverter's
                 gate are fully seen; their conduction is the real part and is left out), C(v) =
                 Im(I)/(2 pi f V) at Q4_BIAS_N biases 0..VDD. The pin's capacitance is the mean of
                 C(v) over them (trapezoidal), i.e. the charge a line takes from 0 to VDD over VDD:
                 what a toggle gives without the conduction. Quasi-static, so the same rising and
                 falling (only `capacitance` is written). Leakage: the four states in which every
                 line is at the level its own inverter drives (PC2 = !PC0, PC3 = !PC1: the states
                 the two cross-coupled pairs hold without the inductors), lines held there; the
                 power of every source (VDD and the lines at VDD: a held line supplies the leakage
                 of its off device itself).
  pcg_q4_trim    P, N (inout; one tank's two lines) and T0..T5 (input; the code, held static). A
                 Liberty pin has one capacitance, but P's and N's depend on the code: each is measured
                 as the clamps' PH is (a toggle 0 -> VDD -> 0, the other line and the other pins at 0)
                 in the code-0 state (T0..T5 low: every switch off, each capacitor's lower plate
                 floating on its switch's junction), which the Liberty writes, and again with code 63
                 (every switch on: the whole bank from the line to VSS), which the tables keep and the
                 Liberty's header names. T0..T5: gate charge from their own toggles (P, N and the other
                 bits at 0). Leakage: the power of every source (VDD and the pins at VDD) with code 0
                 and code 63, P at VDD and N at 0, pins held.
No timing arcs on the clamps, pcg_q4_hv and pcg_q4_trim: they are analog parts of the generator (dont_use,
dont_touch); STA sees their pins' load. Errors: one line, exit 2.
"""
import argparse
import datetime
import json
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import cells as CE  # noqa: E402
import char  # noqa: E402
from libwrite import fmt, idx, table  # noqa: E402

CELLS = ["pcg_drv", "pcg_clamp_gs", "pcg_clamp_ref", "pcg_q4_hv", "pcg_q4_trim"]
LIBNAME = "etchphase_pcg"
TABLES = os.path.join(C.ROOT, "lib", "liberty", LIBNAME + "_tables.json")

DEFS = {
    "pcg_drv": dict(inputs=["IN"], outputs=["OUT"], nodesets=[]),
    "pcg_clamp_gs": dict(inputs=["PH"], outputs=[], nodesets=[]),
    "pcg_clamp_ref": dict(inputs=["PH", "VREFP", "VREFN"], outputs=[], nodesets=[]),
    "pcg_q4_hv": dict(inputs=["PC0", "PC1", "PC2", "PC3"], outputs=[], nodesets=[]),
    "pcg_q4_trim": dict(inputs=["P", "N"] + [f"T{i}" for i in range(6)], outputs=[], nodesets=[]),
}
PINS = {"pcg_drv": [("IN", "input"), ("OUT", "output")],
        "pcg_clamp_gs": [("PH", "inout")],
        "pcg_clamp_ref": [("PH", "inout"), ("VREFP", "input"), ("VREFN", "input")],
        "pcg_q4_hv": [(f"PC{k}", "inout") for k in range(4)],
        "pcg_q4_trim": [("P", "inout"), ("N", "inout")] + [(f"T{i}", "input") for i in range(6)]}
# pcg_q4_hv: the line capacitance's AC frequency and number of DC biases 0..VDD (docstring)
Q4_F = 1e6
Q4_BIAS_N = 13
# The kit's passive corners beside a MOS corner, as the generator's benches take them
# (flow/pcg/pcglib.py PASSIVE_CORNER): rhigh and cap_cmim at their worst case with the slow MOS corner,
# their best case with the fast one.
PASSIVE = {"mos_tt": "typ", "mos_ss": "wcs", "mos_ff": "bcs"}
# device models a pcg netlist may hold besides the sg13_* MOS (pcg_q4_hv: the kit's poly resistor
# and MIM capacitor; pcg_q4_trim: the MIM capacitor)
PASSIVE_MODELS = ("rhigh", "cap_cmim")
# the cells with internal nets and passive devices, and the kit's model sections their decks add to
# cornerMOSlv.lib (q4_deck)
MODEL_SECTIONS = {"pcg_q4_hv": ("hv", "res", "cap"), "pcg_q4_trim": ("cap",)}
# pcg_q4_trim's code bits
TRIM_T = [f"T{i}" for i in range(6)]


def tasks_drv(ctx):
    V = ctx.V

    def b(s, c):
        R = C.ramp(s)
        W = 2 * C.settle(c, ctx.corner) + R
        t1 = CE.T0 + R / 2
        t2 = t1 + R / 2 + W + R / 2
        tstop = t2 + R / 2 + W
        waves = {"IN": (0.0, [(t1, R, V), (t2, R, 0.0)])}
        return waves, {"OUT": c}, tstop, [(False, t1, R, t2 - R / 2 - 0.02, True), (True, t2, R, tstop, False)], None

    return [CE.arc_task(ctx, "IN_OUT", "IN", "OUT", "negative_unate", "combinational", b),
            CE.leakage_task(ctx, [("!IN", {"IN": 0}, {}, {"OUT": 1}), ("IN", {"IN": 1}, {}, {"OUT": 0})])]


def tasks_clamp_gs(ctx):
    return [CE.toggle_task(ctx, "PH", "PH", {}, "", []),
            CE.leakage_task(ctx, [("!PH", {"PH": 0}, {}, {}), ("PH", {"PH": 1}, {}, {})])]


def tasks_clamp_ref(ctx):
    off = {"VREFP": ctx.V, "VREFN": 0.0}
    return [CE.toggle_task(ctx, "PH", "PH", off, "", []),
            CE.toggle_task(ctx, "VREFN", "VREFN", {"VREFP": ctx.V, "PH": 0.0}, "", []),
            CE.toggle_task(ctx, "VREFP", "VREFP", {"VREFN": 0.0, "PH": ctx.V}, "", []),
            CE.leakage_task(ctx, [("VREFP&!VREFN&!PH", {"VREFP": 1, "VREFN": 0, "PH": 0}, {}, {}),
                                  ("VREFP&!VREFN&PH", {"VREFP": 1, "VREFN": 0, "PH": 1}, {}, {})])]


def tasks_q4(ctx):
    return [cap_ac_task(ctx, f"PC{k}") for k in range(4)] + [leakage_all_task(ctx)]


def tasks_trim(ctx):
    """pcg_q4_trim (docstring): P and N toggled with code 0 (the Liberty's capacitance) and code 63
    (kind "toggle_on": kept in the tables, named in the header), T0..T5 toggled, leakage at both codes."""
    on = {t: ctx.V for t in TRIM_T}
    out = [CE.toggle_task(ctx, p, p, {}, "", []) for p in ("P", "N")]
    out += [renamed(CE.toggle_task(ctx, p + ".on", p, on, "T0&T1&T2&T3&T4&T5", []), "toggle_on") for p in ("P", "N")]
    out += [CE.toggle_task(ctx, t, t, {}, "", []) for t in TRIM_T]
    states = []
    for code in (0, 1):
        lv = {"P": 1, "N": 0}
        lv.update({t: code for t in TRIM_T})
        states.append(("&".join(("" if code else "!") + t for t in TRIM_T), lv))
    return out + [leakage_states_task(ctx, states)]


def renamed(task, kind):
    """A task whose record gets another kind (its points and results as they are)."""
    res = None
    try:
        while True:
            res = yield task.send(res)
    except StopIteration as e:
        rec = e.value
    rec["kind"] = kind
    return rec


def cap_ac_task(ctx, pin):
    """pcg_q4_hv: pin's capacitance from AC analyses at Q4_F, the other lines at VDD/2, pin at
    Q4_BIAS_N DC biases 0..VDD (docstring)."""
    V = ctx.V
    bias = [V * i / (Q4_BIAS_N - 1) for i in range(Q4_BIAS_N)]
    pts = []
    for i, vb in enumerate(bias):
        waves = {p: (V / 2, []) for p in ctx.d["inputs"]}
        waves[pin] = (vb, [])
        pt = ctx.point(f"cap.{pin}.{i:02d}", waves, 0.0, [("c", ""), ("g", "")], kind="ac")
        pt["ac_src"] = "V" + pin
        pts.append(pt)
    res = yield pts
    c, g = [], []
    for vb, p in zip(bias, pts):
        v = res[p["id"]]
        what = f"{ctx.cell} {ctx.corner} {pin} capacitance at {vb:.3f} V"
        need(v[0], what)
        need(v[1], what)
        if v[0] <= 0:
            raise RuntimeError(f"{what}: {v[0]} F (not a capacitance)")
        c.append(v[0] * 1e12)
        g.append(v[1] * 1e6)
    mean = (sum(c) - (c[0] + c[-1]) / 2) / (len(c) - 1)
    return {"kind": "cap_ac", "pin": pin, "freq": Q4_F, "bias": bias, "c_pf": c, "g_us": g, "cap": mean}


def leakage_all_task(ctx):
    """pcg_q4_hv: the four states PC2 = !PC0, PC3 = !PC1, lines held (leakage_states_task)."""
    states = []
    for a in (0, 1):
        for b in (0, 1):
            lv = {"PC0": a, "PC2": 1 - a, "PC1": b, "PC3": 1 - b}
            when = "&".join(("" if lv[p] else "!") + p for p in ctx.d["inputs"])
            states.append((when, lv))
    return leakage_states_task(ctx, states)


def leakage_states_task(ctx, states):
    """states: [(when, {pin: 0 or 1})], every input held at its level; after cells.LEAK_T ns the
    current of every source; leakage = the power they deliver (pW)."""
    V = ctx.V
    srcs = ["VDD"] + ctx.d["inputs"]
    pts = []
    for k, (when, lv) in enumerate(states):
        meas = [(f"i_{s}", f"find i(V{s}) at={CE.s_(CE.LEAK_T)}") for s in srcs]
        waves = {p: (v * V, []) for p, v in lv.items()}
        pts.append(ctx.point(f"leak.{k}", waves, CE.LEAK_T, meas))
    res = yield pts
    out = []
    for (when, lv), p in zip(states, pts):
        v = res[p["id"]]
        i = [need(x, f"{ctx.cell} {ctx.corner} leakage {when}: no current of V{s}") for x, s in zip(v, srcs)]
        lvl = [V] + [lv[q] * V for q in ctx.d["inputs"]]
        out.append((when, -sum(a * b for a, b in zip(lvl, i)) * 1e12))
    return {"kind": "leakage", "states": out}


def need(v, what):
    if v is None:
        raise RuntimeError(what)
    return v


def q4_commands(pt, orig):
    """ngspice commands of a point; an AC point (kind "ac", pcg_q4_hv): the parameters, reset, its
    source alone with AC magnitude 1, one AC analysis at Q4_F; prints C = Im(I)/(2 pi f) and
    G = Re(I) of the current into the cell at that source (F, S)."""
    if pt.get("kind") != "ac":
        return orig(pt)
    L = [f"alterparam {k.lower()}={v:.9g}" for k, v in sorted(pt["params"].items())]
    L.append("reset")
    src = pt["ac_src"].lower()
    for p in DEFS[pt["cell"]]["inputs"]:
        L.append(f"alter v{p.lower()} acmag={1 if 'v' + p.lower() == src else 0}")
    L.append(f"ac lin 1 {Q4_F:.6g} {Q4_F:.6g}")
    L.append(f"let m0 = -imag({src}#branch) / (2 * pi * {Q4_F:.6g})")
    L.append(f"let m1 = -real({src}#branch)")
    for i in range(2):
        L.append(f'echo "M {pt["id"]} {i} $&m{i}"')
    L.append("destroy all")
    L.append(f'echo "DONE {pt["id"]}"')
    return L


def q4_deck(cell, *args, orig):
    """common.deck, plus the kit's sg13_hv, rhigh and cap_cmim model sections for a cell that holds
    them (MODEL_SECTIONS; the passives at the MOS corner's passive corner, PASSIVE)."""
    text = orig(cell, *args)
    if cell not in MODEL_SECTIONS:
        return text
    section = C.CORNERS[args[4]][0]
    first = f".lib cornerMOSlv.lib {section}\n"
    if first not in text:
        raise RuntimeError(f"{cell}: the deck has no {first.strip()}")
    lib = {"hv": f".lib cornerMOShv.lib {section}\n", "res": f".lib cornerRES.lib res_{PASSIVE[section]}\n",
           "cap": f".lib cornerCAP.lib cap_{PASSIVE[section]}\n"}
    extra = "".join(lib[k] for k in MODEL_SECTIONS[cell])
    return text.replace(first, first + extra, 1)


def sim_netlist(cell, extract_dir, out_dir):
    """The simulation netlist of a pcg cell: Magic's extraction as it is (extract.py --check has
    compared it with cdl/, parallel fingers combined; these cells have no internal nets to rename,
    so common.sim_netlist's one-to-one device matching, which a two-finger PMOS defeats, is not
    needed), elements sorted, pre_layout=0 on every MOS device. pcg_q4_hv has internal nets (the
    gate nodes, the series fingers' middles: kept under Magic's names) and the kit's rhigh and
    cap_cmim devices (kept as Magic writes them, as subcircuit calls); so has pcg_q4_trim (the
    capacitors' lower plates, its cap_cmim). -> (path, ports)."""
    import re
    text = open(os.path.join(extract_dir, cell + ".spice")).read()
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{cell}: no .subckt in its extraction")
    ports = m.group(1).split()
    body = text[m.end():text.lower().index(".ends", m.end())]
    devs, caps = [], []
    internal_ok = cell in MODEL_SECTIONS
    for line in body.strip().splitlines():
        t = line.split()
        if "$" in t:  # Magic's trailing comment (e.g. "$ **FLOATING" on a node without a DC path)
            t = t[:t.index("$")]
        if not t or t[0].startswith("*"):
            continue
        pos = [x for x in t[1:] if "=" not in x]
        model = pos[-1] if pos else ""
        if model in PASSIVE_MODELS and internal_ok:
            devs.append(" ".join(t[1:]))
        elif t[0][0].upper() == "X" and model.startswith("sg13_"):
            devs.append(" ".join(t[1:] + ["pre_layout=0"]))
        elif t[0][0].upper() == "C" and len(pos) == 3:
            caps.append(" ".join(sorted(t[1:3]) + t[3:]))
        else:
            raise RuntimeError(f"{cell}: unexpected element in its extraction: {line.strip()[:60]}")
        for n in t[1:3]:
            if n not in ports and not n.startswith("sg13") and t[0][0].upper() == "X" and not internal_ok:
                raise RuntimeError(f"{cell}: internal net {n} in its extraction (not expected)")
    lines = [f"* {cell}: Magic extraction (C only), elements sorted, pre_layout=0 on MOS devices",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{k} {d}" for k, d in enumerate(sorted(devs))] + [f"C{k} {c}" for k, c in enumerate(sorted(caps))]
    lines.append(".ends")
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, cell + ".sim.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, ports


def install():
    """The cells into flow/liberty's tables of cells, pcg_q4_hv's and pcg_q4_trim's model sections into
    their decks and pcg_q4_hv's AC points into the ngspice commands (at run time; nothing of
    flow/liberty is edited)."""
    orig = C.sim_netlist
    C.sim_netlist = lambda cell, e, o: sim_netlist(cell, e, o) if cell in CELLS else orig(cell, e, o)
    deck, commands = C.deck, C.point_commands
    C.deck = lambda cell, *a: q4_deck(cell, *a, orig=deck)
    C.point_commands = lambda pt: q4_commands(pt, commands)
    CE.CELLDEF.update(DEFS)
    CE.TASKS.update({"pcg_drv": tasks_drv, "pcg_clamp_gs": tasks_clamp_gs, "pcg_clamp_ref": tasks_clamp_ref,
                     "pcg_q4_hv": tasks_q4, "pcg_q4_trim": tasks_trim})


def fail(msg):
    print(f"pcg_lib.py: {msg}", file=sys.stderr)
    sys.exit(2)


def draw_extract(work, bin_):
    cdir, edir = os.path.join(work, "cells"), os.path.join(work, "extract")
    for d in (cdir, edir):
        if os.path.exists(d):
            shutil.rmtree(d)
    os.makedirs(cdir)
    for c in CELLS:
        p = subprocess.run([bin_, "cell", c, "--out", cdir], capture_output=True, text=True)
        if p.returncode != 0:
            fail(f"etchphase cell {c} failed: {p.stderr.strip()[-200:]}")
    p = subprocess.run([sys.executable, os.path.join(C.ROOT, "flow", "extract", "extract.py"), "--gds-dir", cdir,
                        "--cells", ",".join(CELLS), "--out", edir, "--check"], capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"extraction of {','.join(CELLS)} failed: {((p.stdout + p.stderr).strip().splitlines() or ['?'])[-1]}")
    return cdir, edir


def areas(cdir):
    out = {}
    for c in CELLS:
        with open(os.path.join(cdir, c + ".lef")) as f:
            t = f.read()
        body = t[t.index(f"MACRO {c}\n"):]
        w, h = map(float, body.split("SIZE ", 1)[1].split(" ;")[0].split(" BY "))
        out[c] = round(w * h, 4)
    return out


def rounded(x):
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, (list, tuple)):
        return [rounded(v) for v in x]
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    return x


def characterise(corners, jobs, work, bin_):
    install()
    cdir, edir = draw_extract(work, bin_)
    data = char.run_all(CELLS, corners, jobs, os.path.join(work, "sim"), edir, log=lambda m: None)
    return {"areas": areas(cdir), "ngspice": data["meta"]["ngspice"], "extractor": data["meta"]["extractor"],
            "results": rounded(data["results"])}, data["meta"]


def caps_of(recs):
    caps = {}
    for r in recs:
        if r["kind"] == "arc":
            c = caps.setdefault(r["related"], {"rise": [], "fall": []})
        elif r["kind"] == "toggle":
            c = caps.setdefault(r["pin"], {"rise": [], "fall": []})
        else:
            continue
        c["rise"] += r["cap"]["rise"]
        c["fall"] += r["cap"]["fall"]
    return caps


def cell_text(cell, recs, area):
    b = "    "
    L = [f"  cell ({cell}) {{", b + f"area : {area:.4f};", b + f'cell_footprint : "{cell}";', b + "dont_use : true;",
         b + "dont_touch : true;",
         b + "pg_pin (VDD) {", b + "  pg_type : primary_power;", b + '  voltage_name : "VDD";', b + "}",
         b + "pg_pin (VSS) {", b + "  pg_type : primary_ground;", b + '  voltage_name : "VSS";', b + "}"]
    leak = [r for r in recs if r["kind"] == "leakage"][0]["states"]
    L.append(b + f"cell_leakage_power : {fmt(sum(v for _, v in leak) / len(leak))};")
    for when, v in leak:
        L += [b + "leakage_power () {", b + f"  value : {fmt(v)};", b + f'  when : "{when}";',
              b + '  related_pg_pin : "VDD";', b + "}"]
    caps = caps_of(recs)
    arcs = [r for r in recs if r["kind"] == "arc"]
    for pin, d in PINS[cell]:
        p = b + "  "
        L.append(b + f"pin ({pin}) {{")
        L.append(p + f'direction : "{d}";')
        L += [p + 'related_power_pin : "VDD";', p + 'related_ground_pin : "VSS";']
        if d == "output":
            L += [p + 'function : "!IN";', p + "min_capacitance : 0.001;", p + f"max_capacitance : {fmt(C.LOAD[-1])};"]
            for r in arcs:
                L.append(p + "timing () {")
                q = p + "  "
                L += [q + f'related_pin : "{r["related"]}";', q + f"timing_sense : {r['sense']};",
                      q + f"timing_type : {r['type']};"]
                for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += table(q, t, "TIMING_DELAY_7x7ds1", r["tables"][t])
                L.append(p + "}")
                L.append(p + "internal_power () {")
                L += [q + f'related_pin : "{r["related"]}";', q + 'related_pg_pin : "VDD";']
                for t in ("rise_power", "fall_power"):
                    L += table(q, t, "POWER_7x7ds1", r["tables"][t])
                L.append(p + "}")
        elif any(r["kind"] == "cap_ac" and r["pin"] == pin for r in recs):
            r = [r for r in recs if r["kind"] == "cap_ac" and r["pin"] == pin][0]
            L.append(p + f"capacitance : {fmt(r['cap'])};")
        else:
            c = caps.get(pin)
            if not c or not c["rise"] or not c["fall"]:
                raise RuntimeError(f"{cell}: no capacitance measured for {pin}")
            rc, fc = sum(c["rise"]) / len(c["rise"]), sum(c["fall"]) / len(c["fall"])
            if d == "input":
                L.append(p + f"max_transition : {fmt(C.SLEW[-1])};")
            L += [p + f"capacitance : {fmt((rc + fc) / 2)};", p + f"rise_capacitance : {fmt(rc)};",
                  p + f"fall_capacitance : {fmt(fc)};"]
        L.append(b + "}")
    L.append("  }")
    return L


def trim_comment(corner, tables):
    """The header lines on pcg_q4_trim: which state its P and N capacitance is, and the other one's
    figures (code 63, from the tables)."""
    recs = tables["results"][corner]["pcg_q4_trim"]
    on = {r["pin"]: r["cap"] for r in recs if r["kind"] == "toggle_on"}
    off = caps_of(recs)

    def mean(c):
        return (sum(c["rise"]) / len(c["rise"]) + sum(c["fall"]) / len(c["fall"])) / 2
    for p in ("P", "N"):
        if p not in on or p not in off:
            raise RuntimeError(f"pcg_q4_trim: no {p} capacitance at code 0 and 63 in the {corner} tables")
    return [f" pcg_q4_trim (cap_cmim models at the passives' {PASSIVE[C.CORNERS[corner][0]]} corner): a Liberty pin has one",
            " capacitance, but P's and N's depend on the code T5..T0. The one written is the code-0 state (T0..T5",
            " low: every switch off, each capacitor's lower plate floating on its switch's junction): "
            f"P {mean(off['P']):.4f}, N {mean(off['N']):.4f} pF.",
            f" With code 63 (every switch on, the whole bank on the line) P takes {mean(on['P']):.4f}, "
            f"N {mean(on['N']):.4f} pF (not written",
            " as pin capacitance; etchphase_pcg_tables.json, kind toggle_on). Both from a toggle 0 -> VDD -> 0 of",
            " the line, the other pins at 0; T0..T5 from their own toggles. Leakage: the power of every source",
            " with code 0 and code 63, P at VDD and N at 0, pins held."]


def library(corner, tables):
    section, vdd, temp, stem = C.CORNERS[corner]
    name = f"{LIBNAME}_{stem}"
    L = ["/*",
         f" {name}: the power-clock generator's row cells of etchphase (pcg_drv, pcg_clamp_gs, pcg_clamp_ref,",
         " pcg_q4_hv, pcg_q4_trim), single-height cells on the kit's CoreSite for the IHP SG13G2 open PDK.",
         f" Written by flow/liberty/pcg_lib.py from lib/liberty/{LIBNAME}_tables.json; do not edit.",
         f" {tables['ngspice']} transients of each cell's Magic extraction (C only) with the kit's {section}",
         f" models at {vdd:.2f} V, {temp} C; inputs ideal ramps (20-80 % = table slew), delays 50-50 %,",
         " slews 20-80 %. The clamps, pcg_q4_hv and pcg_q4_trim have no timing arcs (analog parts of the",
         " generator): pin loads only. pcg_q4_hv (sg13_hv, rhigh and cap_cmim models at the passives' "
         f"{PASSIVE[section]} corner): a line's",
         " capacitance is small-signal (its own inverter conducts while the other lines are held): the other",
         f" three lines held at VDD/2, AC analyses at {Q4_F / 1e6:g} MHz with the line at {Q4_BIAS_N} DC biases 0..VDD,",
         " the mean of Im(I)/(2 pi f V) over them (the charge from 0 to VDD over VDD, without the conduction;",
         " the same rising and falling). Its leakage: the power of every source in the four states PC2 = !PC0,",
         " PC3 = !PC1 (each line at the level its own inverter drives), lines held.",
         ] + trim_comment(corner, tables) + [
         "*/",
         f"library ({name}) {{"]
    i = "  "
    L += [i + x for x in [
        f'comment : "characterised by etchphase flow/liberty/pcg_lib.py; simulator {tables["ngspice"]}; '
        f'netlists {tables["extractor"]}; models IHP SG13G2 cornerMOSlv.lib {section}";',
        f'date : "{tables["date"]}";', 'revision : "1";', "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);", 'current_unit : "1uA";', 'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";', 'time_unit : "1ns";', 'voltage_unit : "1V";',
        "default_cell_leakage_power : 0;", "default_fanout_load : 1;", "default_inout_pin_cap : 0.006;",
        "default_input_pin_cap : 0.006;", "default_leakage_power_density : 0;", "default_max_capacitance : 0.3;",
        "default_max_fanout : 8;", f"default_max_transition : {fmt(C.SLEW[-1])};", "default_output_pin_cap : 0;",
        "in_place_swap_mode : match_footprint;", "input_threshold_pct_fall : 50;", "input_threshold_pct_rise : 50;",
        "nom_process : 1;", f"nom_temperature : {temp};", f"nom_voltage : {vdd};",
        "output_threshold_pct_fall : 50;", "output_threshold_pct_rise : 50;", "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_rise : 80;",
        f"voltage_map (VDD, {vdd});", "voltage_map (VSS, 0);",
        f"operating_conditions ({name}) {{", "  process : 1;", f"  temperature : {temp};", f"  voltage : {vdd};", "}",
        f"default_operating_conditions : {name};",
        "power_lut_template (POWER_7x7ds1) {", "  variable_1 : input_transition_time;",
        "  variable_2 : total_output_net_capacitance;", f"  index_1 ({idx(C.SLEW)});", f"  index_2 ({idx(C.LOAD)});", "}",
        "lu_table_template (TIMING_DELAY_7x7ds1) {", "  variable_1 : input_net_transition;",
        "  variable_2 : total_output_net_capacitance;", f"  index_1 ({idx(C.SLEW)});", f"  index_2 ({idx(C.LOAD)});", "}"]]
    for cell in CELLS:
        L += cell_text(cell, tables["results"][corner][cell], tables["areas"][cell])
    L.append("}")
    return "\n".join(L) + "\n"


VERILOG = """// etchphase_pcg: Verilog models of the generator's row cells pcg_drv, pcg_clamp_gs, pcg_clamp_ref,
// pcg_q4_hv, pcg_q4_trim (logic only; the clamps, the four-phase core and its trim are analog and have
// no function).
// Written by flow/liberty/pcg_lib.py; do not edit. Timing: lib/liberty/etchphase_pcg_*.lib.
`timescale 1ns / 1ps

`celldefine
module pcg_drv (IN, OUT
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  input  IN;
  output OUT;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
  assign OUT = !IN;
endmodule
`endcelldefine

`celldefine
module pcg_clamp_gs (PH
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PH;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_clamp_ref (PH, VREFP, VREFN
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PH;
  input  VREFP, VREFN;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_q4_hv (PC0, PC1, PC2, PC3
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PC0, PC1, PC2, PC3;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_q4_trim (P, N, T0, T1, T2, T3, T4, T5
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  P, N;
  input  T0, T1, T2, T3, T4, T5;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine
"""


def write_verilog(path):
    with open(path + ".tmp", "w") as f:
        f.write(VERILOG)
    os.replace(path + ".tmp", path)
    return path


def missing_cells(tables):
    """The cells of CELLS that a tables JSON lacks (its areas or any corner's results)."""
    return [c for c in CELLS if c not in tables.get("areas", {}) or
            any(c not in r for r in tables.get("results", {}).values())]


def write_libs(tables, out_dir):
    written = []
    for corner in tables["results"]:
        path = os.path.join(out_dir, f"{LIBNAME}_{C.CORNERS[corner][3]}.lib")
        text = library(corner, tables)
        with open(path + ".tmp", "w") as f:
            f.write(text)
        os.replace(path + ".tmp", path)
        written.append(path)
    return written


def close(a, b, tol):
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= tol * max(abs(a), abs(b), 1e-12) or abs(a - b) < 1e-9
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(close(x, y, tol) for x, y in zip(a, b))
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(close(a[k], b[k], tol) for k in a)
    return a == b


def diffs(new, old, tol, path=""):
    """Where two tables differ beyond tol: a list of paths."""
    if isinstance(new, dict) and isinstance(old, dict):
        out = [f"{path}/{k}: only in one" for k in set(new) ^ set(old)]
        for k in sorted(set(new) & set(old)):
            out += diffs(new[k], old[k], tol, f"{path}/{k}")
        return out
    if isinstance(new, list) and isinstance(old, list) and len(new) == len(old) and any(isinstance(x, (list, dict)) for x in new):
        out = []
        for k, (x, y) in enumerate(zip(new, old)):
            out += diffs(x, y, tol, f"{path}[{k}]")
        return out
    return [] if close(new, old, tol) else [f"{path}: {str(new)[:60]} vs {str(old)[:60]}"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--work", default=os.path.join(C.ROOT, "build", "liberty_pcg"))
    ap.add_argument("--out-dir", default=os.path.join(C.ROOT, "lib", "liberty"))
    ap.add_argument("--bin", default=os.path.join(C.ROOT, "target", "release", "etchphase"))
    ap.add_argument("--from-tables", nargs="?", const=TABLES)
    ap.add_argument("--check-regen", action="store_true")
    ap.add_argument("--verilog", default=os.path.join(C.ROOT, "lib", "verilog", "etchphase_pcg.v"))
    ap.add_argument("--tables", default=TABLES, help="the committed tables (--check-regen compares with them)")
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    for c in corners:
        if c not in C.CORNERS:
            fail(f"no corner {c} (typ, slow, fast)")
    if a.from_tables:
        if not os.path.isfile(a.from_tables):
            fail(f"no tables {a.from_tables}")
        with open(a.from_tables) as f:
            t = json.load(f)
        missing = missing_cells(t)
        if missing:
            fail(f"{a.from_tables} holds no tables of {', '.join(missing)} (characterise anew: pcg_lib.py)")
        for p in write_libs(t, a.out_dir) + [write_verilog(a.verilog)]:
            print(f"wrote {os.path.relpath(p)}")
        return 0
    if not os.access(a.bin, os.X_OK):
        fail(f"no etchphase executable at {a.bin}")
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    try:
        tables, meta = characterise(corners, a.jobs, work, a.bin)
    except RuntimeError as e:
        fail(f"characterisation: {e}")
    if a.check_regen:
        if not os.path.isfile(a.tables):
            fail(f"no committed tables {a.tables}")
        with open(a.tables) as f:
            old = json.load(f)
        bad = [] if tables["areas"] == old["areas"] else [f"areas {tables['areas']} vs {old['areas']}"]
        bad += [f"{c}: not in the committed tables" for c in missing_cells(old)]
        for c in corners:
            if c not in old["results"]:
                bad.append(f"{c}: not in the committed tables")
                continue
            bad += diffs(tables["results"][c], old["results"][c], 0.005, c)
        # the committed Liberty of those corners must be what the committed tables give
        for c in corners:
            path = os.path.join(a.out_dir, f"{LIBNAME}_{C.CORNERS[c][3]}.lib")
            if missing_cells(old) or not os.path.isfile(path) or open(path).read() != library(c, old):
                bad.append(f"{os.path.relpath(path)} is not written from {os.path.relpath(a.tables)}")
        if not os.path.isfile(a.verilog) or open(a.verilog).read() != VERILOG:
            bad.append(f"{os.path.relpath(a.verilog)} is not what pcg_lib.py writes")
        print(f"pcg_lib: {meta['points']} points at {','.join(corners)} in {meta['wall_s']} s; "
              f"{len(bad)} difference(s) beyond 0.5 % from the committed tables")
        for b in bad[:20]:
            print(f"ERROR: {b}")
        return 1 if bad else 0
    date = os.environ.get("SOURCE_DATE_EPOCH")
    date = (datetime.datetime.fromtimestamp(int(date), datetime.timezone.utc) if date else
            datetime.datetime.now(datetime.timezone.utc)).strftime("%Y-%m-%d")
    if os.path.isfile(a.tables):
        with open(a.tables) as f:
            old = json.load(f)
        if {k: old.get(k) for k in ("areas", "results")} == {"areas": tables["areas"], "results": tables["results"]}:
            date = old.get("date", date)
    tables["date"] = date
    os.makedirs(os.path.dirname(a.tables), exist_ok=True)
    with open(a.tables + ".tmp", "w") as f:
        json.dump(tables, f, indent=1, sort_keys=True)
    os.replace(a.tables + ".tmp", a.tables)
    for p in write_libs(tables, a.out_dir) + [write_verilog(a.verilog)]:
        print(f"wrote {os.path.relpath(p)}")
    print(f"pcg_lib: {meta['points']} points, {meta['wall_s']} s wall -> {os.path.relpath(a.tables)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
