#!/usr/bin/env python3
"""Parasitic extraction of etchphase cells with Magic (the kit's magicrc).

    extract.py --gds-dir build/cells (--cells a,b | --all) --out build/extract [--rc] [--check]

For each cell, Magic (batch, -dnull) reads <gds-dir>/<cell>.gds and writes, after post-processing:
  <out>/<cell>.spice       C-only (ext2spice cthresh 0), one .SUBCKT
  <out>/<cell>.rc.spice    R+C (extresist), with --rc
  <out>/<cell>.ports.json  port order, which port is the well / substrate / a phase track
Magic's raw files stay in <out>/work/<cell>/ for audit.  Cells run in parallel (nproc).

--check compares the extracted devices of each cell against the hand-written cdl/<cell>.cdl:
device count, model, W, L and terminal nets (own matcher through the ports; the extracted
well/substrate ports are taken as tied to VDD/VSS as a testbench ties them), and runs netgen
LVS with the kit's setup file as a second, independent opinion.  Exit code 1 on any difference.
See flow/extract/README.md for the choices (tapless extraction, VNW/VSUB/PCTk ports, the
extresist capacitance correction).
"""

import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(REPO, "flow"))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
PDK_ROOT = pdk.PDK_ROOT
KIT = pdk.KIT
MAGICRC = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
NETGEN_SETUP = os.path.join(KIT, "libs.tech/netgen/ihp-sg13g2_setup.tcl")

# Phase tracks PC0..PC3 (Metal3, 0.20 um wide) at these centre heights, docs/template.md.
# They carry no device in a cell, so Magic gives them generated names (m3_0_<y>#).
TRACK_Y_UM = [2.94, 3.36, 4.20, 4.62]
TRACK_HALF_WIDTH_UM = 0.10

WELL_PORT = "VNW"    # PMOS bulk (NWell island) of a tapless cell
SUB_PORT = "VSUB"    # NMOS bulk (substrate) of a tapless cell
TIES = {WELL_PORT: "VDD", SUB_PORT: "VSS"}   # how a testbench (and --check) ties them

C_OPTS = "ext2spice lvs; ext2spice hierarchy off; ext2spice subcircuit top on; ext2spice cthresh 0"
RC_OPTS = (C_OPTS + "; ext2sim labels on; ext2sim; extresist tolerance 10; extresist all; "
           "ext2spice extresist on")


# --------------------------------------------------------------------------------------------
# small helpers

def magic_version():
    out = subprocess.run(["magic", "--version"], capture_output=True, text=True).stdout.strip()
    return out or "unknown"


def si(v):
    """SPICE number with an SI suffix -> float."""
    v = v.strip().lower()
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)[a-z]*", v)
    if not m:
        raise ValueError("not a number: " + v)
    mult = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * mult


def spice_lines(text):
    """Logical lines (continuations joined), comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip():
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s.lstrip().startswith("*"):
            continue
        else:
            out.append(s.strip())
    return out


def parse_subckt(text, cell):
    """-> (ports, elements) of the .SUBCKT named cell; elements are token lists."""
    ports, elems, inside = None, [], False
    for line in spice_lines(text):
        tok = line.split()
        kw = tok[0].lower()
        if kw == ".subckt" and tok[1] == cell:
            ports, inside = tok[2:], True
            ports = [p for p in ports if "=" not in p]
        elif kw == ".ends" and inside:
            inside = False
        elif inside:
            elems.append(tok)
    if ports is None:
        raise RuntimeError(f"no .SUBCKT {cell}")
    return ports, elems


# The kit's devices besides MOS, and how many terminals each has: the poly resistors (two ends and
# the substrate; Magic's rsubcircuit, the CDL's R name n1 n2 sub model) and the MIM capacitor (top
# plate, bottom plate; Magic's csubcircuit, the CDL's C name plus minus model).
RES_MODELS = ("rhigh", "rppd", "rsil")
CAP_MODELS = ("cap_cmim",)


def device_model(tok):
    """The model of a device line (MOS sg13_*, a kit resistor or MIM capacitor, in any of the forms
    M/R/C/X), or None for a parasitic R or C and anything else."""
    if tok[0][0].upper() not in "MXRC":
        return None
    pos = [t for t in tok[1:] if "=" not in t]
    if pos and (pos[-1].startswith("sg13_") or pos[-1] in RES_MODELS + CAP_MODELS):
        return pos[-1]
    if tok[0][0].upper() in "MX":
        raise RuntimeError("unexpected device line: " + " ".join(tok))
    return None


def size_um(v):
    """A W or L as the CDL (0.45u) or Magic (0.45u, 450n, or a bare number in um) writes it -> um."""
    x = si(v)
    if re.fullmatch(r"[-+0-9.e]+", v.strip().lower()):  # no unit: metres if that small, else um
        return x * 1e6 if abs(x) < 1e-3 else x
    return x * 1e6


def devices_of(elems):
    """Devices (CDL M/R/C lines or extracted X subcircuit calls, or Magic's R/C lines with a kit model)
    -> list of dicts: name, model, kind (mos / res / cap), nets (in the line's order), w and l (um; a
    MOS's w times m), and for MOS d, g, s, b; for a resistor a, b (its ends) and sub; for a capacitor
    a (top plate, PLUS) and b (bottom, MINUS)."""
    devs = []
    for tok in elems:
        model = device_model(tok)
        if model is None:
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        par = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        par = {k.lower(): v for k, v in par.items()}
        nets = pos[:-1]
        kind = "res" if model in RES_MODELS else "cap" if model in CAP_MODELS else "mos"
        if len(nets) != {"mos": 4, "res": 3, "cap": 2}[kind] or "w" not in par or "l" not in par:
            raise RuntimeError("unexpected device line: " + " ".join(tok))
        m = si(par.get("m", "1"))
        dv = {"name": tok[0], "model": model, "kind": kind, "nets": nets,
              "w": round(size_um(par["w"]) * (m if kind == "mos" else 1), 4),
              "l": round(size_um(par["l"]), 4), "m": m}
        if kind == "mos":
            dv.update(zip("dgsb", nets))
        elif kind == "res":
            dv.update(zip(("a", "b", "sub"), nets))
        else:
            dv.update(zip("ab", nets))
        devs.append(dv)
    return devs


# --------------------------------------------------------------------------------------------
# Magic

TCL_HEAD = """crashbackups stop
drc off
gds read {gds}
load {cell}
if {{[llength [cellname list children {cell}]] > 0}} {{
    select top cell
    flatten {cell}_flat
    load {cell}_flat
    cellname delete {cell}
    cellname rename {cell}_flat {cell}
}}
select top cell
extract path {work}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {work}/{cell}.magic.spice
"""
TCL_RC = """ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {work}/{cell}.magic.rc.spice
"""


def run_magic(cell, gds, work, rc):
    os.makedirs(work, exist_ok=True)
    for f in os.listdir(work):
        os.remove(os.path.join(work, f))
    tcl = TCL_HEAD.format(gds=gds, cell=cell, work=work)
    if rc:
        tcl += TCL_RC.format(cell=cell, work=work)
    tcl += "quit -noprompt\n"
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as f:
        f.write(tcl)
    env = pdk.env()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                       cwd=work, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    with open(os.path.join(work, "magic.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if not os.path.exists(os.path.join(work, cell + ".magic.spice")):
        raise RuntimeError(f"magic wrote no netlist (exit {p.returncode}), see {work}/magic.log")
    if rc and not os.path.exists(os.path.join(work, cell + ".magic.rc.spice")):
        raise RuntimeError(f"magic wrote no R+C netlist, see {work}/magic.log")
    return p.stdout + p.stderr


def read_ext(path):
    """.ext -> (substrate node name, {node: substrate cap aF}, {node: (layer, x, y)}, scale um/unit)."""
    sub, cap, where, unit = None, {}, {}, 0.005
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "scale":
            unit = float(tok[3]) * 0.01  # lambda in centimicrons -> um
        elif tok[0] == "substrate":
            sub = tok[1].strip('"')
        elif tok[0] == "node":
            n = tok[1].strip('"')
            cap[n] = cap.get(n, 0.0) + float(tok[3])
            where.setdefault(n, (tok[6], int(tok[4]), int(tok[5])))
    return sub, cap, where, unit


def read_res_bodies(path):
    """.ext -> {body node: (end a, end b)} of every kit resistor (Magic's rsubckt device line: the
    substrate node, the body node (the resistor's own material, xres/pres/nres), then its two ends)."""
    out = {}
    for line in open(path):
        tok = line.split()
        if len(tok) > 2 and tok[0] == "device" and tok[1] == "rsubckt" and tok[2] in RES_MODELS:
            names = re.findall(r'"([^"]*)"', line)
            if len(names) != 4:
                raise RuntimeError("unexpected resistor record in %s: %s" % (path, line.strip()))
            out[names[1]] = (names[2], names[3])
    return out


def fold_res_bodies(elems, bodies, sub_names):
    """Magic gives each kit resistor's body its own node, joined to nothing but capacitors (a floating
    node in a simulation). The kit's model (rhigh: r3_cmc) carries the body's capacitance to its
    substrate terminal itself (4.93 fF for 0.5 x 50.74 um, typ), so the body's capacitance to the
    substrate is dropped, and every other capacitance of the body (to wires above and beside it) is
    split in halves onto the resistor's two ends (a pi model). -> (elements, notes)."""
    if not bodies:
        return elems, []
    ends = {tuple(sorted(node_slots(t)[:2])) for t in elems if device_model(t) in RES_MODELS}
    for b, ab in bodies.items():
        if tuple(sorted(ab)) not in ends:
            raise RuntimeError(f"resistor body {b}: no {'/'.join(RES_MODELS)} device on {ab[0]} {ab[1]}")
    out, folded, dropped, split = [], {}, 0.0, 0.0
    for tok in elems:
        if tok[0][0].upper() != "C" or device_model(tok) or not (tok[1] in bodies or tok[2] in bodies):
            out.append(tok)
            continue
        v = si(tok[3])
        a, b = tok[1], tok[2]
        if (a in bodies and b in sub_names) or (b in bodies and a in sub_names):
            dropped += v
            continue
        split += v
        fa = [(n, 0.5) for n in bodies[a]] if a in bodies else [(a, 1.0)]
        fb = [(n, 0.5) for n in bodies[b]] if b in bodies else [(b, 1.0)]
        for na, wa in fa:
            for nb, wb in fb:
                if na != nb:
                    k = tuple(sorted((na, nb)))
                    folded[k] = folded.get(k, 0.0) + v * wa * wb
    for k, (na, nb) in enumerate(sorted(folded)):
        out.append([f"Cbody{k}", na, nb, f"{folded[(na, nb)] * 1e15:.6g}f"])
    return out, [f"{len(bodies)} resistor bodies folded: {dropped * 1e15:.3f} fF to the substrate dropped "
                 f"(the kit model's own), {split * 1e15:.3f} fF of other capacitance split onto their ends"]


def read_res_ext(path):
    """.res.ext -> {rnode name: cap aF} (order kept)."""
    caps = {}
    for line in open(path):
        tok = line.split()
        if tok and tok[0] == "rnode":
            n = tok[1].strip('"')
            caps[n] = caps.get(n, 0.0) + float(tok[3])
    return caps


# --------------------------------------------------------------------------------------------
# post-processing: name the well / substrate / track nodes and make them ports

def classify(cell, ports, elems, ext_sub, ext_where, unit):
    """-> rename map, extra ports [(name, role)], notes."""
    devs = devices_of(elems)
    sub_names = {ext_sub, (ext_sub or "").rstrip("!")} - {None, ""}
    wells = sorted({d["b"] for d in devs if "pmos" in d["model"]})
    subs = sorted({d["b"] for d in devs if "nmos" in d["model"]} | {d["sub"] for d in devs if d["kind"] == "res"})
    used = set()
    for tok in elems:
        used.update(node_slots(tok))
    # bulk-free nodes the extractor still mentions (caps): the substrate node always
    for n in sub_names:
        if n in used:
            subs = sorted(set(subs) | {n})
    rename, extra, notes = {}, [], []

    def add(node, name, role):
        if node in ports:       # already a labelled port (e.g. the tap cell: well is VDD)
            notes.append(f"{role} is port {node}")
            return
        rename[node] = name
        extra.append((name, role))

    # well islands: the NWell nodes that are not ports.  Magic names them w_<x>_<y>#.
    wnodes = [w for w in wells if w not in ports]
    wnodes += sorted(n for n in used if n.startswith("w_") and n not in ports
                     and n not in wnodes and n not in sub_names
                     and ext_where.get(n, ("",))[0] == "nw")
    for w in wells:
        if w in ports:
            notes.append(f"well is port {w}")
    if not wells and not wnodes and not any(v[0] == "nw" for v in ext_where.values()):
        notes.append("no separate NWell node (the well is tied to a port net inside the cell)")
    for i, w in enumerate(wnodes):
        add(w, WELL_PORT if i == 0 else f"{WELL_PORT}{i + 1}", "well")
    snodes = [s for s in subs if s not in ports]
    for s in subs:
        if s in ports:
            notes.append(f"substrate is port {s}")
    for i, s in enumerate(snodes):
        add(s, SUB_PORT if i == 0 else f"{SUB_PORT}{i + 1}", "substrate")
    # device-less generated nodes (phase tracks): make them ports so a testbench drives them
    dev_nodes = set()
    for d in devs:
        dev_nodes.update(d["nets"])
    for n in sorted(used - set(ports) - set(rename) - dev_nodes):
        layer, x, y = ext_where.get(n, ("?", 0, 0))
        yc = y * unit + TRACK_HALF_WIDTH_UM
        k = [i for i, t in enumerate(TRACK_Y_UM) if abs(t - yc) < 0.0015]
        if layer == "m3" and k:
            add(n, f"PCT{k[0]}", f"track PC{k[0]} (Metal3, y={TRACK_Y_UM[k[0]]} um)")
        else:
            name = "NC_" + re.sub(r"[^A-Za-z0-9]", "_", n).strip("_")
            add(n, name, f"floating {layer} net without devices")
            notes.append(f"unexpected floating net {n} ({layer}) exported as {name}")
    order = {"well": 0, "substrate": 1}
    extra.sort(key=lambda e: (order.get(e[1], 2), e[0]))
    return rename, extra, notes


def node_slots(tok):
    """The node tokens of an element: a device's terminals (MOS d g s b, a kit resistor's two ends and
    substrate, a MIM capacitor's two plates, whatever letter the line starts with); a parasitic R or C
    two."""
    if device_model(tok):
        return [t for t in tok[1:] if "=" not in t][:-1]
    return tok[1:3] if tok[0][0].upper() in "RC" else []


def sub_tokens(tok, rename):
    """Rename node tokens (exact, or the base of R network nodes 'base.t3' / 'base.n2')."""
    n = len(node_slots(tok))
    out = [tok[0]]
    for t in tok[1:1 + n]:
        if t in rename:
            out.append(rename[t])
            continue
        m = re.fullmatch(r"(.+)\.([tn]\d+)", t)
        if m and m.group(1) in rename:
            out.append(rename[m.group(1)] + "." + m.group(2))
        elif m and m.group(1) + "#" in rename:
            out.append(rename[m.group(1) + "#"] + "." + m.group(2))
        else:
            out.append(t)
    return out + tok[1 + n:]


def rc_caps(c_elems, rc_elems, res_caps, sub_node):
    """Capacitances for the R+C netlist.  Magic 8.3.629's extresist gets them wrong (magic issue
    #550): it moves every coupling cap of a net onto that net's resistor nodes as a cap to the
    substrate, while ext2spice still writes the coupling caps (counted twice); for a net it
    replaces entirely (killnode, e.g. the NWell) the couplings are lost and only the grounded
    copy remains.  So: R elements and device terminals come from extresist, all capacitances
    from the C-only extraction of the same run; a net's substrate cap is spread over its resistor
    nodes in proportion to the (non-negative) caps extresist gave them, its coupling caps sit on
    the net's own node (or, for a net extresist renamed entirely, on its largest R node).
    Totals per net then equal the C-only extraction exactly (checked by the caller)."""
    def base(n):
        m = re.fullmatch(r"(.+)\.([tn]\d+)", n)
        return m.group(1) if m else n
    present = set()
    for tok in rc_elems:
        present.update(node_slots(tok))
    subs = {sub_node, sub_node.rstrip("!")}
    c_nodes = set()
    for tok in c_elems:
        c_nodes.update(node_slots(tok))
    groups = {}
    for r, c in res_caps.items():
        if r in present:
            groups.setdefault(base(r), {})[r] = c
    rep, alias = {}, {}
    for net, rn in groups.items():
        if net in present or net + "#" in present:
            rep[net] = net if net in present else net + "#"
        else:
            # extresist replaced the whole node (killnode): its name is gone from the netlist,
            # so a port of that name would dangle.  Give the net's name back to its largest R node.
            big = max(rn, key=lambda r: rn[r])
            orig = net + "#" if net + "#" in c_nodes else net
            alias[big] = orig
            rn[orig] = rn.pop(big)
            rep[net] = orig
    if alias:
        rc_elems = [[t[0]] + [alias.get(n, n) for n in node_slots(t)] + t[1 + len(node_slots(t)):]
                    for t in rc_elems]
    # C-only names: 'a_1_2#' is the base 'a_1_2' in R node names
    key = lambda n: n[:-1] if n.endswith("#") and n[:-1] in groups else n
    out = [t for t in rc_elems if t[0][0].upper() != "C" or device_model(t)]
    k = 0
    for tok in c_elems:
        if tok[0][0].upper() != "C" or device_model(tok):
            continue
        a, b, v = tok[1], tok[2], si(tok[3]) * 1e15
        other = a if b in subs else b if a in subs else None
        if other is not None and key(other) in groups:
            rn = groups[key(other)]
            pos = {r: max(c, 0.0) for r, c in rn.items()}
            tot = math.fsum(pos.values())  # exact: the same whatever order Magic listed the nodes in
            share = {r: v * c / tot for r, c in pos.items()} if tot > 0 else {rep[key(other)]: v}
            for r, c in share.items():
                if c > 0:
                    out.append([f"C{k}", r, sub_node.rstrip("!"), f"{c:.6g}f"])
                    k += 1
            continue
        a = rep.get(key(a), a)
        b = rep.get(key(b), b)
        out.append([f"C{k}", a, b, f"{v:.6g}f"])
        k += 1
    return out


def canonical(elems):
    """The elements in a fixed order: Magic writes the same capacitors and resistors in a
    different order from run to run (its hash tables), and ngspice's figures move in their last
    printed digit with the order of the netlist (seen: pfal_maj3_x1 slow 10 MHz 3.228 against
    3.229 fJ at reltol 1e-4). Devices keep Magic's order (it does not change); each capacitor
    and resistor is written with its two nodes sorted, sorted by (kind, nodes, value) and
    renamed C0.., R0.. in that order."""
    devs, passive = [], []
    for tok in elems:
        if tok[0][0].upper() in "CR" and len(tok) >= 4 and not device_model(tok):
            a, b = sorted(tok[1:3])
            passive.append((tok[0][0].upper(), a, b, tok[3], tuple(tok[4:])))
        else:
            devs.append(tok)
    passive.sort()
    count = {}
    out = list(devs)
    for kind, a, b, v, rest in passive:
        n = count.get(kind, 0)
        count[kind] = n + 1
        out.append([f"{kind}{n}", a, b, v, *rest])
    return out


def write_netlist(path, header, magic_head, cell, ports, elems):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(header)
        f.write(magic_head)
        f.write(f".subckt {cell} {' '.join(ports)}\n")
        for tok in canonical(elems):
            f.write(" ".join(tok) + "\n")
        f.write(".ends\n")
    os.replace(tmp, path)


def cap_totals(elems, ground_names):
    """{net: total cap fF} with R networks collapsed to their base names."""
    tot = {}
    for tok in elems:
        if tok[0][0].upper() == "C" and not device_model(tok):
            v = si(tok[3]) * 1e15
            for n in tok[1:3]:
                b = re.sub(r"\.[tn]\d+$", "", n).rstrip("#")
                tot[b] = tot.get(b, 0.0) + v
    return tot


# --------------------------------------------------------------------------------------------
# checks

def collapse_r(elems, ports):
    """Union the nodes joined by R elements; representative = the port (or shortest) name."""
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for tok in elems:
        if tok[0][0].upper() == "R" and not device_model(tok):  # a parasitic R (a kit resistor is a device)
            a, b = find(tok[1]), find(tok[2])
            if a != b:
                # prefer ports, then names without R-node suffix
                key = lambda n: (n not in ports, bool(re.search(r"\.[tn]\d+$", n)), len(n), n)
                keep, drop = sorted([a, b], key=key)
                parent[drop] = keep
    out = []
    for tok in elems:
        if device_model(tok):
            n = len(node_slots(tok))
            out.append([tok[0]] + [find(t) for t in tok[1:1 + n]] + tok[1 + n:])
    return out


def combine_parallel(devs):
    """Fingers are parallel devices: one device per (model, L, gate, bulk, {drain, source}) with the
    widths summed, on both sides, so a layout drawn in fingers matches its schematic device (the
    way the kit's LVS and netgen compare W times m)."""
    out = {}
    for d in devs:
        if d["kind"] != "mos":  # resistors and capacitors are compared one by one
            out[("dev", d["name"])] = dict(d)
            continue
        k = (d["model"], d["l"], d["g"], d["b"], tuple(sorted((d["d"], d["s"]))))
        if k in out:
            out[k]["w"] = round(out[k]["w"] + d["w"], 4)
            out[k]["name"] += "+" + d["name"]
        else:
            out[k] = dict(d)
    return list(out.values())


def match_devices(ext, cdl, fixed):
    """Find a bijection ext device -> cdl device and ext net -> cdl net (fixed names map to
    themselves); source and drain may swap.  -> (ok, message)."""
    key = lambda d: (d["model"], d["w"], d["l"])
    ek = sorted(key(d) for d in ext)
    ck = sorted(key(d) for d in cdl)
    if len(ext) != len(cdl):
        return False, f"device count {len(ext)} extracted vs {len(cdl)} in CDL"
    if ek != ck:
        from collections import Counter
        a, b = Counter(ek), Counter(ck)
        return False, ("devices differ in model/W/L: extracted only " + str(dict(a - b)) +
                       "; CDL only " + str(dict(b - a)))
    e2c, c2e = {}, {}
    for n in fixed:
        e2c[n] = n
        c2e[n] = n
    used = [False] * len(cdl)
    done = [False] * len(ext)
    # most constrained first, chosen as the search goes: the device with the most nets already
    # bound (fixed or matched so far). A static order walked a 100-device series stack out of
    # sequence and backtracked without end; bound-first follows the stack along its chain.
    order = []

    def pick():
        free = [i for i in range(len(ext)) if not done[i]]
        return max(free, key=lambda i: (sum(n in e2c for n in ext[i]["nets"]), -i))

    def pairings(e, c):
        """The ways e's terminals may land on c's: MOS drain and source, and a resistor's two ends,
        either way round; a MIM capacitor's plates as they are (PLUS is the top plate)."""
        if e["kind"] == "mos":
            return [[(e["d"], sd[0]), (e["s"], sd[1]), (e["g"], c["g"]), (e["b"], c["b"])]
                    for sd in ((c["d"], c["s"]), (c["s"], c["d"]))]
        if e["kind"] == "res":
            return [[(e["a"], ab[0]), (e["b"], ab[1]), (e["sub"], c["sub"])]
                    for ab in ((c["a"], c["b"]), (c["b"], c["a"]))]
        return [[(e["a"], c["a"]), (e["b"], c["b"])]]

    def bind(pairs):
        added = []
        for en, cn in pairs:
            if en in e2c:
                if e2c[en] != cn:
                    return None, added
            elif cn in c2e:
                return None, added
            elif en in fixed or cn in fixed:
                return None, added
            else:
                e2c[en] = cn
                c2e[cn] = en
                added.append(en)
        return True, added

    def undo(added):
        for en in added:
            del c2e[e2c[en]]
            del e2c[en]

    best = [0]

    def rec(k):
        best[0] = max(best[0], k)
        if k == len(ext):
            return True
        i = pick()
        if len(order) <= k:
            order.append(i)
        order[k] = i
        done[i] = True
        e = ext[i]
        for j, c in enumerate(cdl):
            if used[j] or key(c) != key(e):
                continue
            for pairs in pairings(e, c):
                ok, added = bind(pairs)
                if ok:
                    used[j] = True
                    if rec(k + 1):
                        return True
                    used[j] = False
                undo(added)
        done[i] = False
        return False

    if rec(0):
        return True, "devices and terminal nets match"
    e = ext[order[best[0]]] if best[0] < len(order) else None
    where = (f"; no consistent match for {e['name']} ({e['model']} " +
             " ".join(f"{k}={e[k]}" for k in {"mos": "dgsb", "res": ("a", "b", "sub"), "cap": "ab"}[e["kind"]])
             + ")" if e else "")
    return False, "terminal nets differ" + where


def netgen_device(tok):
    """A device line as netgen reads it with the kit's setup: a subcircuit call (X), like Magic writes
    a MOS; a kit resistor or MIM capacitor also with W and L in um with their unit (the CDL writes
    0.5u, Magic may write a bare number)."""
    tok = list(tok)
    if tok[0][0].upper() != "X":
        tok[0] = "X" + tok[0]
    if device_model(tok) in RES_MODELS + CAP_MODELS:
        tok = [t.split("=")[0] + "=%gu" % size_um(t.split("=", 1)[1]) if t.split("=")[0].lower() in ("w", "l")
               else t for t in tok]
    return tok


def run_netgen(cell, work, ports_keep, elems_dev, cdl_path):
    """netgen LVS with the kit setup: extracted devices (well/substrate tied) vs the CDL with
    its M lines written as subcircuit calls, like Magic writes them."""
    lay = os.path.join(work, cell + ".lvs.spice")
    with open(lay, "w") as f:
        f.write(f".subckt {cell} {' '.join(ports_keep)}\n")
        for tok in elems_dev:
            f.write(" ".join(netgen_device(tok)) + "\n")
        f.write(".ends\n")
    sch = os.path.join(work, cell + ".cdl_x.spice")
    with open(sch, "w") as f:
        for line in open(cdl_path):
            tok = line.split()
            if tok and not tok[0].startswith("*") and device_model(tok):
                tok = netgen_device([t for t in tok if t.lower() not in ("m=1", "ng=1")])
                line = " ".join(tok) + "\n"
            f.write(line)
    out = os.path.join(work, cell + ".netgen.out")
    p = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}",
                        NETGEN_SETUP, out], cwd=work, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    with open(os.path.join(work, "netgen.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    txt = open(out).read() if os.path.exists(out) else ""
    ok = ("Final result: Circuits match uniquely." in txt and "Property errors" not in txt
          and "Netlists do not match" not in txt)
    if ok:
        return True, "netgen: circuits match uniquely"
    last = [l for l in txt.splitlines() if l.startswith("Final result") or "Property errors" in l]
    return False, "netgen: " + ("; ".join(last) or "no result, see " + out)


def check_cell(cell, ports, elems, cdl_path, work):
    cports, celems = parse_subckt(open(cdl_path).read(), cell)
    missing = [p for p in cports if p not in ports]
    msgs, ok = [], True
    if missing:
        ok = False
        msgs.append("CDL ports missing from the extracted port list: " + " ".join(missing))
    tie = lambda n: TIES.get(n, n)
    devx = collapse_r(elems, set(ports))
    devx = [[t[0]] + [tie(n) for n in node_slots(t)] + t[1 + len(node_slots(t)):] for t in devx]
    ext, cdl = combine_parallel(devices_of(devx)), combine_parallel(devices_of(celems))
    good, m = match_devices(ext, cdl, set(cports))
    ok &= good
    msgs.append(m)
    if cdl:
        good, m = run_netgen(cell, work, cports, devx, cdl_path)
        ok &= good
        msgs.append(m)
    else:
        msgs.append("no devices in CDL: netgen skipped")
    return ok, "; ".join(msgs)


# --------------------------------------------------------------------------------------------

def extract_cell(cell, gds, out, rc, check, cdl_dir, version):
    t0 = time.time()
    work = os.path.abspath(os.path.join(out, "work", cell))
    log = run_magic(cell, os.path.abspath(gds), work, rc)
    warn = [l.strip() for l in log.splitlines()
            if re.search(r"warning|error|missing terminal", l, re.I)
            and "RLIMIT_NOFILE" not in l and "not undoable" not in l]
    ext_sub, ext_cap, ext_where, unit = read_ext(os.path.join(work, cell + ".ext"))
    raw = open(os.path.join(work, cell + ".magic.spice")).read()
    mhead = "".join(l + "\n" for l in raw.splitlines() if l.startswith("*"))
    ports, elems = parse_subckt(raw, cell)
    elems, body_notes = fold_res_bodies(elems, read_res_bodies(os.path.join(work, cell + ".ext")),
                                        {ext_sub, (ext_sub or "").rstrip("!")} - {None, ""})
    rename, extra, notes = classify(cell, ports, elems, ext_sub, ext_where, unit)
    notes += body_notes
    new_ports = ports + [n for n, _ in extra]
    elems_c = [sub_tokens(t, rename) for t in elems]
    head = (f"* extractor: Magic {version}, magicrc {MAGICRC}, options: {C_OPTS}"
            f" (C only, no R)\n"
            f"* post-processed by flow/extract/extract.py: well/substrate/track nodes named and "
            f"made ports ({', '.join(f'{k}<-{v}' for v, k in rename.items()) or 'none'})"
            + "".join(f"; {n} (fold_res_bodies)" for n in body_notes) + "\n")
    write_netlist(os.path.join(out, cell + ".spice"), head, mhead, cell, new_ports, elems_c)
    res = {"cell": cell, "notes": notes, "warnings": warn}
    if rc:
        rraw = open(os.path.join(work, cell + ".magic.rc.spice")).read()
        rports, relems = parse_subckt(rraw, cell)
        if rports != ports:
            raise RuntimeError(f"R+C port list {rports} differs from C-only {ports}")
        res_caps = read_res_ext(os.path.join(work, cell + ".res.ext"))
        relems = rc_caps(elems, relems, res_caps, ext_sub or "sub!")
        relems = [sub_tokens(t, rename) for t in relems]
        # the corrected R+C netlist must carry the same capacitance per net as the C-only one
        tc, tr = cap_totals(elems_c, ()), cap_totals(relems, ())
        bad = [n for n in set(tc) | set(tr) if abs(tc.get(n, 0) - tr.get(n, 0)) > 1e-4]
        if bad:
            raise RuntimeError("R+C capacitance per net differs from C-only on " + " ".join(bad))
        nres = sum(1 for t in relems if t[0][0].upper() == "R")
        rhead = (f"* extractor: Magic {version}, magicrc {MAGICRC}, options: {RC_OPTS}"
                 f" (R+C)\n"
                 f"* post-processed by flow/extract/extract.py: ports as in {cell}.spice; R from "
                 f"extresist, every C from the C-only extraction (extresist's caps double-count "
                 f"couplings, magic issue #550): substrate caps spread over each net's R nodes, "
                 f"couplings on the net's node\n")
        write_netlist(os.path.join(out, cell + ".rc.spice"), rhead, mhead, cell, new_ports,
                      relems)
        res["resistors"] = nres
    roles = dict(extra)
    sidecar = {
        "cell": cell,
        "extractor": f"Magic {version}",
        "magicrc": MAGICRC,
        "options": C_OPTS,
        "rc_options": RC_OPTS if rc else None,
        "gds": os.path.abspath(gds),
        "ports": new_ports,
        "well": next((n for n, r in extra if r == "well"), None)
        or next((n.split()[-1] for n in notes if n.startswith("well is port")), None),
        "substrate": next((n for n, r in extra if r == "substrate"), None)
        or next((n.split()[-1] for n in notes if n.startswith("substrate is port")), None),
        "ties": {n: TIES[n] for n in (WELL_PORT, SUB_PORT) if n in roles},
        "tracks": {n: r for n, r in extra if n.startswith("PCT")},
        "extra_ports": {n: r for n, r in extra},
        "devices": len(devices_of(elems)),
        "notes": notes,
        "magic_warnings": warn,
    }
    with open(os.path.join(out, cell + ".ports.json"), "w") as f:
        json.dump(sidecar, f, indent=2)
        f.write("\n")
    res["devices"] = sidecar["devices"]
    if check:
        cdl_path = os.path.join(cdl_dir, cell + ".cdl")
        if not os.path.exists(cdl_path):
            res["check"] = (False, "no CDL " + cdl_path)
        else:
            ok, msg = check_cell(cell, new_ports, elems_c, cdl_path, work)
            res["check"] = (ok, msg)
            if rc:
                rports, relems = parse_subckt(open(os.path.join(out, cell + ".rc.spice")).read(),
                                              cell)
                ok2, msg2 = check_cell(cell, rports, relems, cdl_path, work)
                res["check_rc"] = (ok2, msg2)
    res["seconds"] = time.time() - t0
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds-dir", required=True)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--cells", help="comma-separated cell names")
    g.add_argument("--all", action="store_true", help="every <gds-dir>/*.gds")
    ap.add_argument("--out", required=True)
    ap.add_argument("--rc", action="store_true", help="also write <cell>.rc.spice (extresist)")
    ap.add_argument("--check", action="store_true",
                    help="compare devices and connectivity with cdl/<cell>.cdl; exit 1 on a difference")
    ap.add_argument("--cdl-dir", default=os.path.join(REPO, "cdl"))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()

    for tool in ["magic"] + (["netgen"] if a.check else []):
        if not shutil.which(tool):
            sys.exit(f"error: {tool} not found")
    if not os.path.exists(MAGICRC):
        sys.exit(f"error: no magicrc at {MAGICRC}")
    if a.all:
        cells = sorted(f[:-4] for f in os.listdir(a.gds_dir) if f.endswith(".gds"))
    else:
        cells = [c for c in a.cells.split(",") if c]
    for c in cells:
        if not os.path.exists(os.path.join(a.gds_dir, c + ".gds")):
            sys.exit(f"error: no {os.path.join(a.gds_dir, c + '.gds')}")
    os.makedirs(a.out, exist_ok=True)
    version = magic_version()
    print(f"extractor: Magic {version}, magicrc {MAGICRC}; {len(cells)} cells, {a.jobs} jobs"
          f"{', R+C' if a.rc else ''}{', check' if a.check else ''}", flush=True)
    t0 = time.time()
    fails, done = [], 0
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(extract_cell, c, os.path.join(a.gds_dir, c + ".gds"), a.out, a.rc,
                          a.check, a.cdl_dir, version): c for c in cells}
        for fu in cf.as_completed(futs):
            c = futs[fu]
            done += 1
            try:
                r = fu.result()
            except Exception as e:  # noqa: BLE001 - one line per failed cell
                fails.append(c)
                print(f"[{done}/{len(cells)}] {c}: FAILED: {e}", flush=True)
                continue
            line = f"[{done}/{len(cells)}] {c}: {r['devices']} devices"
            if "resistors" in r:
                line += f", {r['resistors']} R"
            line += f", {r['seconds']:.2f} s"
            for k in ("check", "check_rc"):
                if k in r:
                    ok, msg = r[k]
                    line += f"; {'' if k == 'check' else 'R+C '}check {'PASS' if ok else 'FAIL'}: {msg}"
                    if not ok:
                        fails.append(c)
            if r["notes"]:
                line += "; " + "; ".join(r["notes"])
            print(line, flush=True)
    print(f"{len(cells)} cells in {time.time() - t0:.2f} s -> {a.out}"
          + (f"; FAILED: {' '.join(sorted(set(fails)))}" if fails else ""), flush=True)
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
