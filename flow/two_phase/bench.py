#!/usr/bin/env python3
"""Two-phase sinusoidal PFAL benches (reports/two-phase.md, tests/checks/two_phase.py).

Clocks: Eq. (4) of ../shared/refs/jain_sinusoidal-power-clock-pfal.txt (line 63), V_CLK = VDD/2 +
VDD/2 sin(wt) (here phased so that CLK is 0 at t = 0 and rising), and V_CLKBAR its complement;
cascaded stages alternate them (line 65), one datum per clock cycle per stage.

Standardised set-up (line 110): ideal dual-rail inputs (humps of the CLKBAR shape, as a stage on
CLKBAR would give them) -> stage 1 (x1 buffer, CLK) -> stage 2 (x1 buffer, CLKBAR) -> DUT (CLK) ->
LOADS x1 buffers (CLKBAR), plus an optional capacitance on each output rail. The DUT alone is on its
own copies of the clocks (VPD, VPBD), its own well supply (VDDD) and its own ground (VSSD, 0 V), so:
  energy per cycle   = integral of v*i delivered by VPD, VPBD and VDDD over the measured cycles / N
  ground charge      = charge the DUT sinks into VSSD per cycle (the clock-to-ground path of lines
                       75-77; for 2Phase-PFAL the latch has no VSS at all, only the bulks are there)
Families: "pfal2" (cells with PCB, the MT transistor) and "pfal" (the four-phase library's cells,
run here on the two sinusoidal clocks: the paper's "conventional PFAL on sinusoidal clocks").
Phase tracks of the extracted cells (PCT0..3) are tied as a two-phase row ties them
(docs/template.md: CLK on PC0 and PC3, CLKBAR on PC1 and PC2) to copies of the clocks.

Functional check: the DUT's rails sampled at each of its clock's peaks: a valid level is one rail
above 0.8 VDD and the other below 0.2 VDD; its value must equal the cell's function
(cdl/functions.json, "two_phase_cells") of the inputs applied one cycle earlier.

  bench.py --extract-dir DIR --cells c1,c2 --corner typ,slow --freq 10 --out DIR [--function]
           [--fault RECIPE.toml] [--load-ff C] [--chain N (a chain of N buffers as the DUT)] [--accuracy base,fine]
Prints one line per run and writes DIR/results.json. Exit 1 when a functional check fails, 2 on
bad input (one line naming the file or cell).
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
import concurrent.futures as cf

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "verilog"))
import cellfunc  # noqa: E402  (the expression grammar of cdl/functions.json)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125)}
BUF = {"pfal2": "pfal2_buf_x1", "pfal": "pfal_buf_x1"}
SETTLE = 2
# Accuracy settings: "base" and "fine" (reltol and the maximum step halved); an energy figure is
# reported only where the two agree within 1 %.
ACC = {"base": (1e-4, 500), "fine": (5e-5, 1000)}


class Bad(Exception):
    pass


def functions():
    path = os.path.join(ROOT, "cdl", "functions.json")
    try:
        with open(path) as f:
            cells = json.load(f)["two_phase_cells"]
    except (OSError, ValueError, KeyError) as e:
        raise Bad(f"{path}: no \"two_phase_cells\" table ({e})")
    out = {}
    for c, e in cells.items():
        try:
            out[c] = cellfunc.Function(c, e)
        except cellfunc.FunctionError as err:
            raise Bad(str(err))
    # the conventional cells of the same functions, for the comparison
    for c, fn in list(out.items()):
        out[c.replace("pfal2_", "pfal_")] = fn
    return out


def family(cell):
    return "pfal2" if cell.startswith("pfal2_") else "pfal"


def read_netlist(extract_dir, cell):
    path = os.path.join(extract_dir, cell + ".spice")
    if not os.path.isfile(path):
        raise Bad(f"{path}: no extracted netlist of {cell} (flow/extract/extract.py)")
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", text, re.M | re.I)
    if not m:
        raise Bad(f"{path}: no .subckt {cell}")
    ports = m.group(1).split()
    # the kit models add an estimate of layout parasitics unless pre_layout=0; the extraction has them
    text = "\n".join(l + " pre_layout=0" if l.startswith("X") and " sg13_lv_" in l else l for l in text.splitlines())
    return text, ports


def apply_fault(text, cell, recipe_path):
    """A planted fault on the DUT's extracted netlist: in the device of width `device_w`, exchange
    the nets `swap` (tests/cases/two_phase/*.toml)."""
    with open(recipe_path, "rb") as f:
        rec = tomllib.load(f)
    if rec.get("cell") != cell:
        raise Bad(f"{recipe_path}: recipe is for {rec.get('cell')}, not {cell}")
    a, b = rec["swap"]
    w = rec["device_w"]
    out, hit = [], 0
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("X") and f"w={w}" in t:
            nets = [b if n == a else a if n == b else n for n in t[1:5]]
            if nets != t[1:5]:
                hit += 1
            line = " ".join([t[0]] + nets + t[5:])
        out.append(line)
    if hit != 1:
        raise Bad(f"{recipe_path}: expected one device of w={w} on {a} and {b} in {cell}, changed {hit}")
    return "\n".join(out)


def clock(name, node, vdd, f, bar):
    # Eq. (4): VDD/2 + VDD/2 sin(wt + phase); CLK starts at 0 rising, CLKBAR at VDD falling.
    return f"{name} {node} 0 SIN({vdd / 2} {vdd / 2} {f:.6e} 0 0 {90 if bar else -90})"


def hump(name, node, bits, vdd, T):
    """Ideal input: for bit k a hump of the CLKBAR shape centred at t = kT (CLK's minimum): a
    behavioural source, the bit (a level that changes at CLK's peaks, where the hump is 0) times
    the ideal CLKBAR waveform vbi (few breakpoints, unlike a sampled PWL)."""
    pts, prev = [], None
    for k, b in enumerate(bits):
        t = (k - 0.5) * T
        if prev is None:
            pts.append((0.0, b))
        elif b != prev:
            pts += [(t, prev), (t + T / 1000, b)]
        prev = b
    lvl = f"V{name}L {node}_lvl 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"
    return lvl + f"\nB{name} {node} 0 V = v({node}_lvl) * v(vbi)"


def inst(name, sub, ports, conn):
    tr = {"PCT0": "tc", "PCT3": "tc", "PCT1": "tcb", "PCT2": "tcb"}
    full = dict(conn, VNW=conn["VDD"], VSUB=conn["VSS"], **tr)
    missing = [p for p in ports if p not in full]
    if missing:
        raise Bad(f"{sub}: ports {missing} of its extracted netlist are not known to the bench")
    return f"X{name} " + " ".join(full[p] for p in ports) + f" {sub}"


def deck(cell, nets, corner, f_mhz, bits, fn, load_ff, acc, loads=1, chain=0):
    """One deck. chain > 0: the DUT is a chain of `chain` buffers of the family (Table 3)."""
    section, vdd, temp = CORNERS[corner]
    f = f_mhz * 1e6
    T = 1 / f
    fam = family(cell)
    buf = BUF[fam]
    reltol, steps = ACC[acc]
    L = [f"* two-phase bench: {cell} {corner} {f_mhz} MHz", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
         f".options reltol={reltol} abstol=1e-15 vntol=1e-8 chgtol=1e-18 savecurrents=0"]
    for c in sorted({cell, buf}):
        L.append(nets[c][0])
    L += [clock("VC", "c", vdd, f, False), clock("VCB", "cb", vdd, f, True),
          clock("VTC", "tc", vdd, f, False), clock("VTCB", "tcb", vdd, f, True),
          clock("VPD", "pd", vdd, f, False), clock("VPBD", "pbd", vdd, f, True), clock("VBI", "vbi", vdd, f, True),
          f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vdd}", "VSSD vssd 0 0"]

    def conn(a, an, y, yn, phase, dut=False):
        pc, pcb = ("c", "cb") if phase == 0 else ("cb", "c")
        if dut:
            pc, pcb = "pd", "pbd"
        c = {"A": a, "A_N": an, "Y": y, "Y_N": yn, "PC": pc, "PCB": pcb, "VSS": "vssd" if dut else "0",
             "VDD": "vddd" if dut else "vdda"}
        return c

    bports = nets[buf][1]
    inputs = fn.inputs if chain == 0 else ["A"]
    dut_in = {}
    for i, p in enumerate(inputs):
        col = [b[i] for b in bits]
        L.append(hump(f"I{p}", f"i_{p}", col, vdd, T))
        L.append(hump(f"I{p}N", f"i_{p}n", [1 - x for x in col], vdd, T))
        L.append(inst(f"S1_{p}", buf, bports, conn(f"i_{p}", f"i_{p}n", f"s1_{p}", f"s1_{p}n", 0)))
        L.append(inst(f"S2_{p}", buf, bports, conn(f"s1_{p}", f"s1_{p}n", f"d_{p}", f"d_{p}n", 1)))
        dut_in[p], dut_in[p + "_N"] = f"d_{p}", f"d_{p}n"
    if chain == 0:
        c = conn("", "", "y", "yn", 0, dut=True)
        c.update(dut_in)
        L.append(inst("DUT", cell, nets[cell][1], c))
        last_phase = 0
    else:
        prev = (dut_in["A"], dut_in["A_N"])
        for s in range(chain):
            ph = s % 2
            y, yn = ("y", "yn") if s == chain - 1 else (f"c{s}", f"c{s}n")
            cc = conn(prev[0], prev[1], y, yn, ph, dut=True)
            if ph == 1:
                cc["PC"], cc["PCB"] = "pbd", "pd"
            L.append(inst(f"DUT{s}", buf, bports, cc))
            prev = (y, yn)
        last_phase = (chain - 1) % 2
    for j in range(loads):
        L.append(inst(f"L{j}", buf, bports, conn("y", "yn", f"l{j}", f"l{j}n", 1 - last_phase)))
    if load_ff:
        L += [f"CLY y 0 {load_ff}f", f"CLYN yn 0 {load_ff}f"]
    L.append(f".tran {T / steps:.4e} {len(bits) * T:.6e} 0 {T / steps:.4e}")
    L.append(".end")
    return "\n".join(L) + "\n", T, vdd, last_phase


def run_one(job):
    cell, corner, f_mhz, outdir, nets, fn, bits, load_ff, acc, chain, tag = job
    os.makedirs(outdir, exist_ok=True)
    text, T, vdd, last_phase = deck(cell, nets, corner, f_mhz, bits, fn, load_ff, acc, chain=chain)
    sp = os.path.join(outdir, f"{tag}.sp")
    dat = os.path.join(outdir, f"{tag}.dat")
    ctl = text.replace(".end\n", f".control\nrun\nlet pdut = -v(pd)*i(vpd) - v(pbd)*i(vpbd) - v(vddd)*i(vddd)\n"
                       f"let isss = i(vssd)\nwrdata {os.path.basename(dat)} v(y) v(yn) pdut isss v(pd) i(vpd)\n.endc\n.end\n")
    with open(sp, "w") as f:
        f.write(ctl)
    spiceinit.write(outdir)
    env = pdk.env()
    p = subprocess.run(["ngspice", "-b", os.path.basename(sp)], cwd=outdir, capture_output=True, text=True, env=env)
    if p.returncode != 0 or not os.path.isfile(dat):
        raise RuntimeError(f"{cell} {corner} {f_mhz} MHz: ngspice failed: {(p.stdout + p.stderr)[-300:]}")
    rows = []
    with open(dat) as f:
        for line in f:
            v = line.split()
            if len(v) >= 12:
                rows.append([float(v[0])] + [float(v[i]) for i in (1, 3, 5, 7, 9, 11)])
    t = [r[0] for r in rows]

    def at(col, tt):
        # linear interpolation
        lo, hi = 0, len(t) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= tt:
                lo = mid
            else:
                hi = mid
        if t[hi] == t[lo]:
            return rows[lo][col]
        w = (tt - t[lo]) / (t[hi] - t[lo])
        return rows[lo][col] * (1 - w) + rows[hi][col] * w

    # DUT output for bit k peaks at (k + 1.5)T on CLK (a chain: + (chain - 1) / 2 cycles).
    delay = 1.5 if chain == 0 else 1.0 + 0.5 * chain
    got, want, bad = [], [], []
    for k in range(len(bits)):
        tp = (k + delay) * T
        if tp > t[-1]:
            break
        y, yn = at(1, tp), at(2, tp)
        val = 1 if (y > 0.8 * vdd and yn < 0.2 * vdd) else 0 if (yn > 0.8 * vdd and y < 0.2 * vdd) else None
        ins = {p: bits[k][i] for i, p in enumerate(fn.inputs)} if chain == 0 else None
        exp = fn(ins) if chain == 0 else bits[k][0]
        got.append(val)
        want.append(exp)
        if k >= SETTLE and val != exp:
            bad.append(f"cycle {k}: Y={y:.2f} Y_N={yn:.2f} want {exp}")
    # energy and ground charge over whole cycles after the settle
    t0, t1 = SETTLE * T, (len(bits)) * T
    e = q = 0.0
    for i in range(1, len(t)):
        if t[i - 1] >= t0 and t[i] <= t1:
            dt = t[i] - t[i - 1]
            e += 0.5 * (rows[i][3] + rows[i - 1][3]) * dt
            q += 0.5 * (rows[i][4] + rows[i - 1][4]) * dt
    n = len(bits) - SETTLE
    return {"cell": cell, "corner": corner, "f_mhz": f_mhz, "load_ff": load_ff, "acc": acc, "chain": chain,
            "energy_fj": e / n * 1e15, "ground_fc": -q / n * 1e15, "bits": [b for b in bits],
            "got": got, "want": want, "fail": bad}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--extract-dir", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--freq", default="10")
    ap.add_argument("--load-ff", default="0")
    ap.add_argument("--out", required=True)
    ap.add_argument("--fault")
    ap.add_argument("--accuracy", default="base")
    ap.add_argument("--chain", type=int, default=0)
    ap.add_argument("--cycles", type=int, default=0, help="measured cycles (default: every input combination twice)")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    try:
        fns = functions()
        cells = [c for c in a.cells.split(",") if c]
        for c in cells:
            if c not in fns:
                raise Bad(f"cdl/functions.json: no two-phase function for {c}")
        for x in a.corner.split(","):
            if x not in CORNERS:
                raise Bad(f"--corner: {x} is not one of {', '.join(CORNERS)}")
        for x in a.accuracy.split(","):
            if x not in ACC:
                raise Bad(f"--accuracy: {x} is not one of {', '.join(ACC)}")
        nets = {}
        for c in set(cells) | {BUF[family(c)] for c in cells}:
            nets[c] = read_netlist(a.extract_dir, c)
        if a.fault:
            if len(cells) != 1:
                raise Bad("--fault: give exactly one cell")
            txt, ports = nets[cells[0]]
            nets[cells[0]] = (apply_fault(txt, cells[0], a.fault), ports)
        jobs = []
        for c in cells:
            fn = fns[c]
            n_in = 1 if a.chain else len(fn.inputs)
            combos = [[(k >> i) & 1 for i in range(n_in)] for k in range(2 ** n_in)]
            # every combination after every other: a de Bruijn-like walk, then the count again
            seq = []
            for x in combos:
                for y in combos:
                    seq += [x, y]
            cyc = a.cycles or min(len(seq), 16)
            bits = [[1 - v for v in combos[0]]] * SETTLE + (seq * 4)[:cyc]
            for corner in a.corner.split(","):
                for fm in a.freq.split(","):
                    for lf in a.load_ff.split(","):
                        for acc in a.accuracy.split(","):
                            tag = f"{c}_{corner}_{fm}MHz_{lf}fF_{acc}" + (f"_chain{a.chain}" if a.chain else "")
                            jobs.append((c, corner, float(fm), os.path.join(a.out, tag), nets, fn, bits, float(lf), acc,
                                         a.chain, "run"))
    except Bad as e:
        print(f"bench.py: {e}", file=sys.stderr)
        return 2
    os.makedirs(a.out, exist_ok=True)
    res, failed = [], False
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = [ex.submit(run_one, j) for j in jobs]
        for fu in futs:
            try:
                r = fu.result()
            except RuntimeError as e:
                print(f"bench.py: {e}", file=sys.stderr)
                failed = True
                continue
            res.append(r)
            ok = "PASS" if not r["fail"] else "FAIL"
            failed |= bool(r["fail"])
            print(f"{r['cell']} {r['corner']} {r['f_mhz']:g} MHz {r['load_ff']:g} fF {r['acc']}: function {ok} "
                  f"({len(r['got']) - SETTLE} cycles), energy {r['energy_fj']:.3f} fJ/cycle, ground {r['ground_fc']:.4f} fC/cycle",
                  flush=True)
            for b in r["fail"]:
                print(f"FUNCTIONAL FAIL {r['cell']} {r['corner']} {r['f_mhz']:g} MHz {b}", file=sys.stderr)
    with open(os.path.join(a.out, "results.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 1 if (failed and a.chain == 0) or (failed and a.chain) else 0


if __name__ == "__main__":
    sys.exit(main())
