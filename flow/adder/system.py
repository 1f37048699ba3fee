#!/usr/bin/env python3
"""The pipelined adder as a system in ngspice (issue 14), and the kit CMOS adder beside it.

  system.py adiabatic [--bits 4] [--family ecrl] [--fault-carry-cut K] [--corner typ] [--f-mhz 10]
                      [--adds 24] [--opts conv|half] [--extract-dir build/extract] [--out DIR]
                      [--block DIR]   (the routed block's own extraction instead of the cells)
                      [--split-interface]  (if_sync and if_sense on their own supplies, waves.txt)
  system.py cmos      [--bits 4] [--corner typ] [--f-mhz 10] [--adds 24] [--opts conv|half] [--out DIR]

adiabatic: the adder's netlist from `etchphase chain --adder N --family F` (its CDL, written from
src/adder.rs's description), each instance replaced by its cell's Magic extraction (build/extract,
C only, the kit models' layout estimate off); every cell's phase tracks on the four clocks, its
well on VDD, its substrate on ground, as in a row. The power clocks are IDEAL four-phase
trapezoids (bench.pc_source: each quarter a ramp or a plateau), not the generator (the block has
none; PC0..PC3 are its pins). --block DIR: the routed block's own Magic extraction instead of the
cells (flow/chain/run.py --adder N --out DIR, then flow/extract/extract.py --gds-dir DIR --cells
adderN_F --out DIR/extract); its VDD is one net (wells and interface cells). Operands enter through if_sync (D changes in PC3's wait), results leave through if_sense.

cmos: the same N-bit bit-level pipelined ripple-carry adder from the kit's cells (sg13g2_stdcell
has no full-adder cell: each full adder is two sg13g2_xor2_1 for the sum and a sg13g2_mux2_1 for
the carry, (A ^ B) ? C : A; bit 0 an xor2_1 and an and2_1) with sg13g2_dfrbp_1 registers at the
same depth: the operand register, one rank after every bit's stage (the carry, the sums so far and
the operand bits still to come), the last rank the outputs. Ideal clock (edges of 100 ps), kit
netlists (schematic, no layout parasitics).

Both: a pseudo-random operand stream (fixed seed, plus all-ones + one for the full ripple) at one
addition per clock period; every sum bit and the carry-out of every addition are checked against
the integer sum after the pipeline's latency (exit 1 on any difference). Energy per addition:
every source's integral of -v*i over whole periods while the pipeline is full and a fresh
addition enters in each (periods 3 .. adds-1), divided by the periods in that window; the ideal clock sources are counted at the energy they deliver net of
what comes back (the generator's own loss is not in the figure). --opts: conv (reltol 1e-4,
maximum step T/250, the chain's figures' options) or half (reltol and step halved: the
convergence check). Writes OUT/system.json.
"""
import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "char"))
import bench  # noqa: E402  (corners, the trapezoidal power clock, CDL helpers)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)

import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
PDK_ROOT = pdk.PDK_ROOT
KIT_SPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OPTS = {"conv": (1e-4, 250), "half": (5e-5, 500)}
ABS = "abstol=1e-14 vntol=1e-7 chgtol=1e-17"
SETTLE = 3  # periods before the energy window (the pipeline fills in 2)
PC_POWER = "-(v(pc0)*i(vpc0) + v(pc1)*i(vpc1) + v(pc2)*i(vpc2) + v(pc3)*i(vpc3))"


class Bad(Exception):
    pass


def operands(n_bits, adds, seed=14):
    """Pseudo-random operand pairs (deterministic), with the full ripple (all ones + 1) and 0 + 0."""
    rnd = random.Random(seed)
    m = (1 << n_bits) - 1
    ops = [(rnd.randint(0, m), rnd.randint(0, m)) for _ in range(adds)]
    ops[3] = (m, 1)
    ops[7] = (0, 0)
    ops[11] = (m, m)
    return ops


def level_pwl(name, node, values, t_of, vdd, edge):
    """A CMOS level: values[k] from t_of(k) on (edge long), values[0] from 0."""
    pts = [(0.0, vdd * values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = t_of(k)
            pts += [(t, vdd * values[k - 1]), (t + edge, vdd * values[k])]
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def run_ngspice(deck, d, timeout=6 * 3600):
    """ngspice -b on deck in folder d (one thread: spiceinit.write). -> (log, seconds: a report only)."""
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck)
    env = pdk.env(OMP_NUM_THREADS="1")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "deck.log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^Error|^\s*Fatal|timestep too small", log, re.M | re.I):
        raise Bad(f"ngspice failed in {d}: {log[-800:]}")
    return log, time.time() - t0


def read_cdl_top(text, top):
    """The instances of .SUBCKT top in a CDL: [(name, [nets], cell)], and its ports."""
    text = re.sub(r"\n\+", " ", text)
    inside, ports, insts = False, None, []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT" and w[1] == top:
            inside, ports = True, w[2:]
        elif inside and w[0].upper() == ".ENDS":
            break
        elif inside and w[0][0] in "Xx":
            insts.append((w[0][1:], w[1:-1], w[-1]))
    if ports is None:
        raise Bad(f"no .SUBCKT {top} in the adder's CDL")
    return ports, insts


def extracted(extract_dir, cell):
    path = os.path.join(extract_dir, cell + ".spice")
    if not os.path.isfile(path):
        raise Bad(f"{path}: missing (make extract)")
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    text = "\n".join(l + " pre_layout=0" if l.startswith("X") and " sg13_lv_" in l else l for l in text.splitlines())
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] == cell:
            return text, w[2:]
    raise Bad(f"{path}: no .subckt {cell}")


def check_results(t, cols, ops, n_bits, t_sample, vdd):
    """Every addition's sum bits and carry-out, read at t_sample(k): -> (n checked, [errors])."""
    import bisect
    errs, n = [], 0
    for k, (a, b) in enumerate(ops):
        ts = t_sample(k)
        if ts > t[-1]:
            break
        j = min(bisect.bisect_left(t, ts), len(t) - 1)
        got = sum((1 << i) for i in range(n_bits) if cols[f"s{i}"][j] > vdd / 2)
        got |= (1 << n_bits) if cols["cout"][j] > vdd / 2 else 0
        n += 1
        if got != a + b:
            errs.append(f"addition {k}: {a} + {b} = {a + b}, got {got}")
    return n, errs


def read_wrdata(path, names):
    t, cols = [], {n: [] for n in names}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            try:
                vals = [float(x) for x in w]
            except ValueError:
                continue
            t.append(vals[0])
            for i, nm in enumerate(names):
                cols[nm].append(vals[2 * i + 1])
    return t, cols


def meas(log, name):
    m = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)", log, re.M)
    if not m:
        raise Bad(f"measure {name} missing from the ngspice log")
    return float(m.group(1))


def adiabatic(a, out):
    section, vdd, temp = bench.CORNERS[a.corner]
    T = 1e-6 / a.f_mhz
    n = a.bits
    if a.block:
        return adiabatic_block(a, out, section, vdd, temp, T)
    args = [a.bin, "chain", "--adder", str(n), "--family", a.family, "--out", os.path.join(out, "netlist")]
    if a.fault_carry_cut is not None:
        args += ["--fault-carry-cut", str(a.fault_carry_cut)]
    p = subprocess.run(args, capture_output=True, text=True)
    if p.returncode != 0:
        raise Bad(f"etchphase chain --adder: {p.stderr.strip()}")
    top = f"adder{n}_{a.family}"
    with open(os.path.join(out, "netlist", top + ".cdl")) as f:
        ports, insts = read_cdl_top(f.read(), top)
    cdl_ports = {}
    with open(os.path.join(out, "netlist", top + ".cdl")) as f:
        cdl_text = f.read()
    cells = sorted({c for _, _, c in insts})
    subs, xports = [], {}
    for c in cells:
        text, xp = extracted(a.extract_dir, c)
        subs.append(text)
        xports[c] = xp
        cdl_ports[c] = bench.cdl_ports(cdl_text, c)
    lines = [f"* {top} system: extracted cells, ideal four-phase trapezoidal power clocks, {a.corner}, {a.f_mhz:g} MHz",
             f".lib cornerMOSlv.lib {section}", f".temp {temp}", *subs,
             f"VDDA vdda 0 {vdd}"]
    lines += [f"VDDSYNC vddsync 0 {vdd}", f"VDDSENSE vddsense 0 {vdd}"] if a.split_interface else [f"VDDIO vddio 0 {vdd}"]
    for k in range(4):
        lines.append(bench.pc_source(k, vdd, T))
    ops = operands(n, a.adds)
    lines += stimulus(n, ops, T, vdd)
    portmap = {p: p.lower() for p in ports}
    portmap.update({f"A{i}": f"a{i}_in" for i in range(n)})
    portmap.update({f"B{i}": f"b{i}_in" for i in range(n)})
    portmap.update({"VSS": "0"})
    driven = set()
    for name, nets, cell in insts:
        conn = dict(zip(cdl_ports[cell], nets))
        cmos = cell.startswith("if_")
        full = {}
        for p in xports[cell]:
            if p in conn:
                net = conn[p]
                io = ("vddsync" if cell == "if_sync" else "vddsense") if a.split_interface else "vddio"
                net = "0" if net == "VSS" else (io if cmos else "vdda") if net == "VDD" else portmap.get(net, net)
            elif p == "VNW":
                net = "vdda"
            elif p == "VSUB":
                net = "0"
            elif re.fullmatch(r"PCT\d", p):
                net = f"pc{p[3]}"
            else:
                raise Bad(f"{cell}: extracted port {p} not in its CDL")
            full[p] = net
            if p in ("Y", "Y_N", "Q"):
                driven.add(net)
        lines.append(f"X{name} " + " ".join(full[p] for p in xports[cell]) + f" {cell}")
    # nets nothing drives (the planted cut): a 1 Gohm path to ground for the DC solution
    read = {net for _, nets, _ in insts for net in nets}
    for k, net in enumerate(sorted(x for x in read if re.fullmatch(r"c\d+_cut(_n)?", x))):
        if net not in driven:
            lines.append(f"RFLOAT{k} {net} 0 1e9")
    powers = {"pc": PC_POWER, "a": "-v(vdda)*i(vdda)"}
    if a.split_interface:
        powers.update({"sync": "-v(vddsync)*i(vddsync)", "sense": "-v(vddsense)*i(vddsense)"})
    else:
        powers["io"] = "-v(vddio)*i(vddio)"
    log, secs, nchk, errs, adds_w, e = tran_and_check(a, lines, powers, out, n, ops, T, vdd,
                                                      waves=["i(vddsync)", "i(vddsense)", "v(pc0)", "v(pc3)"] if a.split_interface else None)
    e = {f"e_{k}": v for k, v in e.items()}
    split = {"interface_vdd": (e["e_io"] if "e_io" in e else e["e_sync"] + e["e_sense"]) / adds_w * 1e15}
    if a.split_interface:
        split.update({"if_sync": e["e_sync"] / adds_w * 1e15, "if_sense": e["e_sense"] / adds_w * 1e15})
    return {"what": "adiabatic", "family": a.family, "bits": n, "corner": a.corner, "f_mhz": a.f_mhz, "opts": a.opts,
            "fault_carry_cut": a.fault_carry_cut, "instances": len(insts), "cells": cells, "seconds": round(secs, 1),
            "checked": nchk, "errors": errs, "window_additions": adds_w,
            "energy_fJ_per_add": {"pc": e["e_pc"] / adds_w * 1e15, "wells": e["e_a"] / adds_w * 1e15, **split,
                                  "total": sum(e.values()) / adds_w * 1e15},
            "clocks": "ideal four-phase trapezoids (bench.pc_source), not the generator",
            "extractor": "Magic (build/extract, C only)"}



def stimulus(n, ops, T, vdd):
    """The operand sources: D for addition k from t = 0 (k = 0) or kT + 9T/16 (in PC3's wait,
    [T/2, 3T/4) of each period) until PC3 rises at kT + 3T/4, where if_sync takes it: every
    addition of the stream enters, the first at PC3's first rise (3T/4)."""
    lines = []
    for op, idx in (("A", 0), ("B", 1)):
        for i in range(n):
            vals = [(x[idx] >> i) & 1 for x in ops]
            lines.append(level_pwl(f"{op}{i}", f"{op.lower()}{i}_in", vals, lambda k: k * T + 9 * T / 16, vdd, T / 200))
    return lines


def tran_and_check(a, lines, powers, out, n, ops, T, vdd, waves=None):
    """Run the deck with the energy of every power in `powers` ({key: ngspice expression of the
    power a group of sources delivers}) measured over the window; check every addition.
    -> (log, secs, additions checked, errors, window additions, {key: energy in J})."""
    rel, steps = OPTS[a.opts]
    t_stop = (a.adds + n // 4 + 2) * T
    # energy: the periods in which a fresh addition enters and every stage holds one (addition
    # adds-1 enters in the last of them; after it the inputs stop changing)
    w0, w1 = SETTLE * T, a.adds * T
    outs = [f"s{i}" for i in range(n)] + ["cout"]
    lines = lines + [f".options method=gear reltol={rel:g} {ABS}", f".tran {T / steps:.4e} {t_stop:.6e} 0 {T / steps:.4e}",
                     ".control", "run"]
    lines += [f"let p_{key} = {expr}" for key, expr in powers.items()]
    lines += [f"meas tran e_{key} integ p_{key} from={w0:.6e} to={w1:.6e}" for key in powers]
    lines += ["wrdata out.txt " + " ".join(f"v({o})" for o in outs)]
    if waves:  # extra waveforms for a look at where the energy goes (waves.txt)
        lines += ["wrdata waves.txt " + " ".join(waves)]
    lines += [".endc", ".end"]
    d = os.path.join(out, f"{a.corner}_{a.opts}")
    log, secs = run_ngspice("\n".join(lines) + "\n", d)
    t, cols = read_wrdata(os.path.join(d, "out.txt"), outs)
    # addition k: sampled by if_sync as PC3 rises at kT + 3T/4, stage j evaluates from
    # (k+1)T + jT/4, if_sense captures as phase N mod 4 rises at (k+1)T + NT/4; read 0.9 T after that
    nchk, errs = check_results(t, cols, ops, n, lambda k: (k + 1) * T + n * T / 4 + 0.9 * T, vdd)
    adds_w = round((w1 - w0) / T)
    return log, secs, nchk, errs, adds_w, {k: meas(log, f"e_{k}") for k in powers}


def adiabatic_block(a, out, section, vdd, temp, T):
    """The routed block's own Magic extraction (run.py --adder, then extract.py into BLOCK/extract),
    one instance; its VDD (wells and the interface cells' supply: one net in the block) on one source."""
    n = a.bits
    sp = os.path.join(a.block, "summary.json")
    if not os.path.isfile(sp):
        raise Bad(f"{sp}: missing (flow/chain/run.py --adder {n} --out {a.block})")
    with open(sp) as f:
        summ = json.load(f)
    if summ.get("adder") != n or summ.get("family") != a.family:
        raise Bad(f"{a.block} holds adder{summ.get('adder')}_{summ.get('family')}, not adder{n}_{a.family}")
    top = f"adder{n}_{a.family}"
    text, xp = extracted(os.path.join(a.block, "extract"), top)
    pc_nodes = {f"PC{k}": f"pc{k}" for k in range(4)}
    portmap = {**{f"A{i}": f"a{i}_in" for i in range(n)}, **{f"B{i}": f"b{i}_in" for i in range(n)},
               **{f"S{i}": f"s{i}" for i in range(n)}, "COUT": "cout", **pc_nodes, "VDD": "vdd", "VSS": "0"}
    extra = []
    for i, p in enumerate(xp):
        if p not in portmap:
            if p.startswith("NC_"):  # a floating net the extractor exported: 1 Tohm to ground
                portmap[p] = p.lower()
                extra.append(f"RNC{i} {p.lower()} 0 1e12")
            else:
                raise Bad(f"{top}: extracted port {p} is not a port of the adder")
    ops = operands(n, a.adds)
    lines = [f"* {top} system: the routed block's Magic extraction, ideal four-phase trapezoidal power clocks, "
             f"{a.corner}, {a.f_mhz:g} MHz", f".lib cornerMOSlv.lib {section}", f".temp {temp}", text,
             f"VDD vdd 0 {vdd}", *[bench.pc_source(k, vdd, T) for k in range(4)], *stimulus(n, ops, T, vdd),
             f"XADD " + " ".join(portmap[p] for p in xp) + f" {top}", *extra]
    powers = {"pc": PC_POWER, "vdd": "-v(vdd)*i(vdd)"}
    log, secs, nchk, errs, adds_w, e = tran_and_check(a, lines, powers, out, n, ops, T, vdd)
    e_pc = e["pc"]
    return {"what": "adiabatic", "netlist": "block", "block": os.path.abspath(a.block), "block_lvs": summ.get("lvs"),
            "family": a.family, "bits": n, "corner": a.corner, "f_mhz": a.f_mhz, "opts": a.opts,
            "fault_carry_cut": summ.get("fault_carry_cut"), "devices": sum(1 for l in text.splitlines() if l.startswith("X")),
            "seconds": round(secs, 1), "checked": nchk, "errors": errs, "window_additions": adds_w,
            "energy_fJ_per_add": {"pc": e_pc / adds_w * 1e15, "vdd_wells_and_interface": e["vdd"] / adds_w * 1e15,
                                  "total": (e_pc + e["vdd"]) / adds_w * 1e15},
            "clocks": "ideal four-phase trapezoids (bench.pc_source), not the generator",
            "extractor": text.splitlines()[0].lstrip("* ")}

def cmos(a, out):
    section, vdd, temp = bench.CORNERS[a.corner]
    T = 1e-6 / a.f_mhz
    n = a.bits
    if not os.path.isfile(KIT_SPICE):
        raise Bad(f"{KIT_SPICE}: missing")
    lines = [f"* kit CMOS {n}-bit pipelined ripple-carry adder, {a.corner}, {a.f_mhz:g} MHz", f".lib cornerMOSlv.lib {section}",
             f".temp {temp}", f".include {KIT_SPICE}", f"VDD vdd 0 {vdd}",
             f"VCLK clk 0 PULSE(0 {vdd} {T / 2:.6e} 100p 100p {T / 2 - 100e-12:.6e} {T:.6e})"]
    ops = operands(n, a.adds)
    for op, idx in (("A", 0), ("B", 1)):
        for i in range(n):
            vals = [(x[idx] >> i) & 1 for x in ops]
            lines.append(level_pwl(f"{op}{i}", f"{op.lower()}{i}_in", vals, lambda k: k * T, vdd, 100e-12))
    with open(KIT_SPICE) as f:
        kit = f.read()
    kports = {}
    k = [0]

    def inst(name, cell, conn):
        """A kit cell by pin names, in the order of the kit's own .subckt line."""
        if cell not in kports:
            kports[cell] = bench.cdl_ports(kit, cell)
        conn = dict(conn, VDD="vdd", VSS="0")
        if set(conn) != set(kports[cell]):
            raise Bad(f"{KIT_SPICE}: {cell} has pins {kports[cell]}, the adder connects {sorted(conn)}")
        lines.append(f"X{name} " + " ".join(conn[p] for p in kports[cell]) + f" {cell}")

    def reg(d, q):
        k[0] += 1
        inst(f"R{k[0]}", "sg13g2_dfrbp_1", {"D": d, "Q": q, "Q_N": q + "_qn", "CLK": "clk", "RESET_B": "vdd"})

    # rank 0: the operands; cur holds each signal's current register net
    cur = {}
    for op in "ab":
        for i in range(n):
            reg(f"{op}{i}_in", f"{op}{i}_r0")
            cur[f"{op}{i}"] = f"{op}{i}_r0"
    for j in range(n):
        a_, b_ = cur.pop(f"a{j}"), cur.pop(f"b{j}")
        if j == 0:
            inst("S0", "sg13g2_xor2_1", {"A": a_, "B": b_, "X": "s0_c"})
            inst("C0", "sg13g2_and2_1", {"A": a_, "B": b_, "X": "c_c0"})
            comb = {"s0": "s0_c", "c": "c_c0"}
        else:
            c = cur.pop("c")
            inst(f"P{j}", "sg13g2_xor2_1", {"A": a_, "B": b_, "X": f"p{j}"})
            inst(f"S{j}", "sg13g2_xor2_1", {"A": f"p{j}", "B": c, "X": f"s{j}_c"})
            inst(f"C{j}", "sg13g2_mux2_1", {"A0": a_, "A1": c, "S": f"p{j}", "X": f"c_c{j}"})  # (a^b) ? c : a
            comb = {f"s{j}": f"s{j}_c", "c": f"c_c{j}"}
        for sig, net in list(cur.items()) + list(comb.items()):
            reg(net, f"{sig}_r{j + 1}")
            cur[sig] = f"{sig}_r{j + 1}"
    cur["cout"] = cur.pop("c")
    nreg = k[0]
    rel, steps = OPTS[a.opts]
    # the operands of addition k enter rank 0 at the edge kT + T/2; rank n holds the result n
    # edges later: read just before the edge after that. Energy: the periods that start with a
    # fresh addition entering (edges 3.5T .. (adds - 0.5)T), as in the adiabatic run's window
    w0, w1 = (SETTLE + 0.5) * T, (a.adds + 0.5) * T
    outs = [f"s{i}" for i in range(n)] + ["cout"]
    lines += [f".options method=gear reltol={rel:g} {ABS}", f".tran {T / steps:.4e} {(a.adds + n + 2) * T:.6e} 0 {T / steps:.4e}",
              ".control", "run", "let p_vdd = -v(vdd)*i(vdd)", "let p_clk = -v(clk)*i(vclk)",
              f"meas tran e_vdd integ p_vdd from={w0:.6e} to={w1:.6e}",
              f"meas tran e_clk integ p_clk from={w0:.6e} to={w1:.6e}",
              "wrdata out.txt " + " ".join(f"v({cur[o]})" for o in outs), ".endc", ".end"]
    d = os.path.join(out, f"{a.corner}_{a.opts}")
    log, secs = run_ngspice("\n".join(lines) + "\n", d)
    t, cols = read_wrdata(os.path.join(d, "out.txt"), outs)
    nchk, errs = check_results(t, cols, ops, n, lambda k: k * T + T / 2 + (n + 1) * T - T / 8, vdd)
    adds_w = round((w1 - w0) / T)
    e_vdd, e_clk = meas(log, "e_vdd"), meas(log, "e_clk")
    return {"what": "cmos", "bits": n, "corner": a.corner, "f_mhz": a.f_mhz, "opts": a.opts, "registers": nreg,
            "logic": f"bit 0: xor2_1 + and2_1; bits 1..{n - 1}: 2 xor2_1 + mux2_1", "seconds": round(secs, 1),
            "checked": nchk, "errors": errs, "window_additions": adds_w,
            "energy_fJ_per_add": {"vdd": e_vdd / adds_w * 1e15, "clock": e_clk / adds_w * 1e15,
                                  "total": (e_vdd + e_clk) / adds_w * 1e15},
            "clocks": "ideal clock (100 ps edges), its source's energy counted", "netlists": "kit schematic (sg13g2_stdcell.spice)"}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["adiabatic", "cmos"])
    ap.add_argument("--bits", type=int, default=4)
    ap.add_argument("--family", default="ecrl", choices=["ecrl", "pfal"])
    ap.add_argument("--fault-carry-cut", type=int)
    ap.add_argument("--corner", default="typ", choices=["typ", "slow", "fast"])
    ap.add_argument("--f-mhz", type=float, default=10.0)
    ap.add_argument("--adds", type=int, default=24)
    ap.add_argument("--opts", default="conv", choices=list(OPTS))
    ap.add_argument("--extract-dir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--split-interface", action="store_true",
                    help="adiabatic, cells: if_sync and if_sense on their own supplies (energy of each; waves.txt)")
    ap.add_argument("--block", help="adiabatic: the routed block (run.py --adder) with its Magic extraction in BLOCK/extract")
    ap.add_argument("--out")
    a = ap.parse_args()
    if a.block and (a.what != "adiabatic" or a.fault_carry_cut is not None):
        print("system.py: error: --block: adiabatic only, and the block's layout carries its own fault", file=sys.stderr)
        return 2
    if a.split_interface and (a.what != "adiabatic" or a.block):
        print("system.py: error: --split-interface: adiabatic runs on extracted cells only", file=sys.stderr)
        return 2
    if a.adds < 12:
        print("system.py: error: --adds: at least 12 (the stream holds the full ripple at 3 and 11)", file=sys.stderr)
        return 2
    out = os.path.abspath(a.out or os.path.join(ROOT, "build", "adder", a.what))
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    try:
        res = adiabatic(a, out) if a.what == "adiabatic" else cmos(a, out)
    except Bad as e:
        print(f"system.py: error: {e}", file=sys.stderr)
        return 2
    tmp = os.path.join(out, "system.json.tmp")
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1)
    os.replace(tmp, os.path.join(out, "system.json"))
    e = res["energy_fJ_per_add"]
    ok = not res["errors"] and res["checked"] >= a.adds - 2
    print(f"{res['what']} {a.corner} {a.f_mhz:g} MHz opts {a.opts}: {res['checked']} additions checked, "
          f"{len(res['errors'])} wrong; energy per addition {e['total']:.2f} fJ "
          f"({', '.join(f'{k} {v:.2f}' for k, v in e.items() if k != 'total')}); ngspice {res['seconds']:.0f} s "
          f"({time.time() - t0:.0f} s) -> {out}")
    for err in res["errors"][:6]:
        print("WRONG " + err, file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
