#!/usr/bin/env python3
"""What the adiabatic cells' Liberty needs and lib/char/<corner>.csv does not hold, measured in
ngspice on the Magic extraction (build/extract, `make extract`) with the kit's models:

  - input pin capacitance (rise: charge the input rail's source delivers over its driver's
    evaluate ramp / VDD; fall: charge it takes back over the driver's recovery ramp / VDD),
  - PC pin capacitance (charge PC delivers over the DUT's evaluate ramp / VDD),
  - the recovery arc: PC falling through 90 % to the high output falling through 90 % of its hold
    value (the moment the output stops being a valid input), and the output transitions
    (rise 10-90 %, fall 90-10 % of the hold value),
  - the evaluate-to-hold delay again (PC 10 % rising -> high output 90 %), only to compare this
    bench with lib/char's (it is not written into the Liberty),
  - leakage: operating point with PC at the plateau (every valid input pair) and with PC at 0.

Bench (per cell, corner, frequency, load), four-phase trapezoids as flow/char/bench.py:
    ideal dual-rail inputs shaped as phase 0 (each rail = bit x PC0's trapezoid)
      -> DUT on PC1 (well on VDD) -> one x1 buffer of the DUT's family on PC2 + load_ff per rail
The DUT's Metal3 phase tracks are on copies of the four clocks (as in char: they are the row's
clock distribution). Cycle 0 fills the latch (every true rail high); cycle 1 has every true rail
low, cycle 2 every true rail high again, so each rail rises and falls once and each output rail is
the high one once; every figure is the mean over cycles 1 and 2 (the recovery delay: the minimum,
the early edge is the one that matters for hold).

  adiabatic_bench.py [--corner typ,slow,fast] [--cells ...] [--jobs N] [--extract-dir build/extract]
                     [--out build/liberty_adiabatic/bench] [--table lib/char/adiabatic_pins.csv]

Exit 2 on bad input (missing extraction), 1 when a run fails its own checks (an output that is not
a valid dual-rail pair in the middle of a hold window).
"""
import argparse
import concurrent.futures as cf
import csv
import io
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# The characterisation's corners and frequencies (flow/char/bench.py: CORNERS, FREQS_MHZ,
# HEAVY_LOAD_FF); the Liberty has typ, slow and fast, as the kit's.
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
FREQS_MHZ = [1, 3, 10]
LOADS_FF = [0, 50]
sys.path.insert(0, os.path.join(ROOT, "flow", "verilog"))
import cellfunc  # noqa: E402  (every logic cell has its function in cdl/functions.json)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
PDK_ROOT = pdk.PDK_ROOT
try:
    LOGIC = list(cellfunc.load(ROOT))
except cellfunc.FunctionError as e:
    sys.exit(f"error: {e}")
FAMILY_BUF = {"pfal": "pfal_buf_x1", "ecrl": "ecrl_buf_x1", "n2n2p": "n2n2p_buf_x1"}
STEPS_PER_PERIOD = 200
COLS = ["cell", "corner", "freq_mhz", "load_ff", "what", "pin", "value", "unit"]


class Bad(Exception):
    pass


def subckt(path, cell):
    """(ports, text with pre_layout=0 on every MOS) of the extracted cell."""
    if not os.path.isfile(path):
        raise Bad(f"{cell}: no extracted netlist {path} (run make extract)")
    text = open(path).read()
    joined = text.replace("\n+", " ")
    ports = None
    for line in joined.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
    if not ports:
        raise Bad(f"{path}: no .subckt {cell}")
    body = "\n".join(l + " pre_layout=0" if l.startswith("X") and " sg13_lv_" in l else l for l in joined.splitlines())
    return ports, body


def pairs_of(ports):
    return [p for p in ports if p + "_N" in ports and p != "Y"]


def trapezoid(k, R):
    """Times of phase k's trapezoid in its first period: (rise start, hold start, fall start, wait start)."""
    return k * R, (k + 1) * R, (k + 2) * R, (k + 3) * R


def pc_source(name, node, k, vdd, T):
    R = T / 4
    return f"{name} {node} 0 PULSE(0 {vdd} {k * R:.6e} {R:.6e} {R:.6e} {R:.6e} {T:.6e})"


def rail_source(name, node, bits, vdd, T):
    """An ideal rail of phase 0: in cycle c it follows PC0's trapezoid to bits[c] x VDD."""
    R = T / 4
    pts = []
    for c, b in enumerate(bits):
        v = vdd * b
        pts += [(c * T, 0.0), (c * T + R, v), (c * T + 2 * R, v), (c * T + 3 * R, 0.0)]
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def tran_deck(cell, nets, corner, f_mhz, load_ff, wr):
    section, vdd, temp = CORNERS[corner]
    T = 1e-6 / f_mhz
    ports, _ = nets[cell]
    buf = FAMILY_BUF[cell.split("_")[0]]
    bports, _ = nets[buf]
    ins = pairs_of(ports)
    # cycle 0 fills the latch; then every rail rises once: all true rails low, then all high
    bits = [[1] * len(ins), [0] * len(ins), [1] * len(ins)]
    L = [f"* adiabatic_bench: {cell} {corner} {f_mhz} MHz load {load_ff} fF", f".lib cornerMOSlv.lib {section}",
         f".temp {temp}", ".options savecurrents=0 reltol=1e-4"]
    for c in sorted({cell, buf}):
        L.append(nets[c][1])
    L.append(f"VDD vdd 0 {vdd}")
    L.append(pc_source("VPC1", "pc1", 1, vdd, T))
    L.append(pc_source("VPC2", "pc2", 2, vdd, T))
    for k in range(4):
        L.append(pc_source(f"VPCT{k}", f"pct{k}", k, vdd, T))
    conn = {"VDD": "vdd", "VSS": "0", "VNW": "vdd", "VSUB": "0", "PC": "pc1", "Y": "y", "Y_N": "yn",
            **{f"PCT{k}": f"pct{k}" for k in range(4)}}
    for i, p in enumerate(ins):
        col = [b[i] for b in bits]
        L.append(rail_source(f"V{p}", f"in_{p}", col, vdd, T))
        L.append(rail_source(f"V{p}_N", f"in_{p}_n", [1 - x for x in col], vdd, T))
        conn[p], conn[p + "_N"] = f"in_{p}", f"in_{p}_n"
    L.append("XDUT " + " ".join(conn[p] for p in ports) + f" {cell}")
    lc = dict(conn, A="y", A_N="yn", PC="pc2", Y="ly", Y_N="lyn")
    L.append("XLOAD " + " ".join(lc[p] for p in bports) + f" {buf}")
    if load_ff:
        L += [f"CLY y 0 {load_ff}f", f"CLYN yn 0 {load_ff}f"]
    step = T / STEPS_PER_PERIOD
    L.append(f".tran {step:.4e} {len(bits) * T:.6e} 0 {step:.4e}")
    cols = ["v(pc1)", "v(y)", "v(yn)", "i(vpc1)"] + [f"i(v{p})" for p in ins] + [f"i(v{p}_n)" for p in ins]
    L += [".control", "run", f"wrdata {wr} " + " ".join(cols), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", {"T": T, "vdd": vdd, "bits": bits, "ins": ins}


def leak_deck(cell, nets, corner, wr):
    """Leakage: the inputs static (every valid pair), PC at 0 for 40 ns, then a 20 ns ramp to the
    plateau, held to 400 ns (the latch resolves as in a cycle; an operating point with PC at the
    plateau leaves the symmetric latch half-way). Power drawn from PC and VDD at 30 ns (PC at 0)
    and at 400 ns (hold)."""
    section, vdd, temp = CORNERS[corner]
    ports, _ = nets[cell]
    ins = pairs_of(ports)
    combos = [[(n >> i) & 1 for i in range(len(ins))] for n in range(2 ** len(ins))]
    L = [f"* adiabatic_bench leakage: {cell} {corner}", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
         ".options reltol=1e-4", nets[cell][1], f"VDD vdd 0 {vdd}", f"VPC pc 0 PWL(0 0 40n 0 60n {vdd})"]
    conn = {"VDD": "vdd", "VSS": "0", "VNW": "vdd", "VSUB": "0", "PC": "pc", "Y": "y", "Y_N": "yn",
            **{f"PCT{k}": "0" for k in range(4)}}
    for p in ins:
        L += [f"V{p} in_{p} 0 0", f"V{p}_N in_{p}_n 0 0"]
        conn[p], conn[p + "_N"] = f"in_{p}", f"in_{p}_n"
    L.append("XDUT " + " ".join(conn[p] for p in ports) + f" {cell}")
    ctl = [".control", "set wr_singlescale"]
    states = []
    for n, combo in enumerate(combos):
        when = "&".join(("" if b else "!") + p for p, b in zip(ins, combo))
        states.append(when)
        for p, b in zip(ins, combo):
            ctl += [f"alter V{p} dc = {vdd * b}", f"alter V{p}_N dc = {vdd * (1 - b)}"]
        ctl += ["tran 0.1n 400n 0 1n", "let pw = -v(pc)*i(vpc)-v(vdd)*i(vdd)",
                "meas tran p0 find pw at=30n", "meas tran p1 find pw at=399n",
                "meas tran vy find v(y) at=399n", "meas tran vyn find v(yn) at=399n",
                f"echo LEAK S{n} $&p0 $&p1 $&vy $&vyn >> {wr}", "destroy all"]
    L += ctl + ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", states


def read_wrdata(path, ncols):
    t, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or not w[0][0].isdigit() and w[0][0] not in "-.":
                continue
            v = [float(x) for x in w]
            t.append(v[0])
            for k in range(ncols):
                cols[k].append(v[2 * k + 1])
    return t, cols


def crossing(t, v, level, t0, t1, rising):
    """First time in [t0, t1] v crosses level in the given direction (linear interpolation)."""
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] > t1:
            break
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1])
    return None


def value_at(t, v, x):
    for i in range(1, len(t)):
        if t[i] >= x:
            a = (x - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 0.0
            return v[i - 1] + a * (v[i] - v[i - 1])
    return v[-1]


def integral(t, v, t0, t1):
    s = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        va, vb = value_at(t[i - 1:i + 1], v[i - 1:i + 1], a), value_at(t[i - 1:i + 1], v[i - 1:i + 1], b)
        s += (va + vb) / 2 * (b - a)
    return s


def measure(cell, info, wr):
    T, vdd, bits, ins = info["T"], info["vdd"], info["bits"], info["ins"]
    R = T / 4
    t, cols = read_wrdata(wr, 4 + 2 * len(ins))
    pc, y, yn, ipc = cols[:4]
    irail = {p: cols[4 + k] for k, p in enumerate(ins)}
    irail.update({p + "_N": cols[4 + len(ins) + k] for k, p in enumerate(ins)})
    rd, fd, rt, ft, qpc = [], [], [], [], []
    cap = {p: {"rise": [], "fall": []} for p in irail}
    errors = []
    for c in range(1, len(bits)):
        base = c * T
        e0, h0, f0, w0 = (base + x for x in trapezoid(1, R))   # DUT on phase 1
        mid = (h0 + f0) / 2
        vy, vyn = value_at(t, y, mid), value_at(t, yn, mid)
        if not ((vy > vdd / 2) != (vyn > vdd / 2)):
            errors.append(f"{cell}: cycle {c}: Y={vy:.3f} V, Y_N={vyn:.3f} V is not a dual-rail pair")
            continue
        hi = y if vy > vyn else yn
        vh = max(vy, vyn)
        tp10 = crossing(t, pc, 0.1 * vdd, e0 - R / 4, h0, True)
        to50 = crossing(t, hi, 0.5 * vh, e0 - R / 4, f0, True)
        to90 = crossing(t, hi, 0.9 * vh, e0 - R / 4, f0, True)
        tpf90 = crossing(t, pc, 0.9 * vdd, f0 - R / 4, w0, False)
        tof90 = crossing(t, hi, 0.9 * vh, f0 - R / 4, w0 + R / 2, False)
        tof50 = crossing(t, hi, 0.5 * vh, f0 - R / 4, w0 + R / 2, False)
        if None in (tp10, to50, to90, tpf90, tof90, tof50):
            errors.append(f"{cell}: cycle {c}: a threshold crossing is missing")
            continue
        rd.append(to90 - tp10)
        rt.append(2 * (to90 - to50))
        fd.append(tof90 - tpf90)
        ft.append(2 * (tof50 - tof90))
        qpc.append(-integral(t, ipc, e0, h0) / vdd)
        # inputs: phase 0 of this cycle: evaluate [base, base+R], recover [base+2R, base+3R]
        for k, p in enumerate(ins):
            b = bits[c][k]
            for rail, on in ((p, b), (p + "_N", 1 - b)):
                if on:
                    cap[rail]["rise"].append(-integral(t, irail[rail], base, base + R) / vdd)
                    cap[rail]["fall"].append(integral(t, irail[rail], base + 2 * R, base + 3 * R) / vdd)
    if errors:
        return None, errors
    mean = lambda xs: sum(xs) / len(xs)
    rows = [("delay_eh", "Y", mean(rd) * 1e9, "ns"), ("rise_transition", "Y", mean(rt) * 1e9, "ns"),
            ("delay_recover", "Y", min(fd) * 1e9, "ns"), ("fall_transition", "Y", mean(ft) * 1e9, "ns"),
            ("cap_rise", "PC", mean(qpc) * 1e15, "fF")]
    for rail in sorted(cap):
        for d in ("rise", "fall"):
            if not cap[rail][d]:
                return None, [f"{cell}: no {d} of {rail} in the pattern"]
            rows.append((f"cap_{d}", rail, mean(cap[rail][d]) * 1e15, "fF"))
    return rows, []


def run_point(args):
    kind, cell, corner, f, load, d, nets = args
    env = pdk.env()
    if kind == "tran":
        stem = f"{cell}_{f}MHz_{load}fF"
        deck, info = tran_deck(cell, nets, corner, f, load, stem + ".txt")
    else:
        stem = f"{cell}_leak"
        deck, states = leak_deck(cell, nets, corner, stem + ".txt")
    with open(os.path.join(d, stem + ".cir"), "w") as fh:
        fh.write(deck)
    p = subprocess.run(["ngspice", "-b", stem + ".cir"], cwd=d, env=env, capture_output=True, text=True,
                       timeout=1800)
    with open(os.path.join(d, stem + ".log"), "w") as fh:
        fh.write(p.stdout + p.stderr)
    wr = os.path.join(d, stem + ".txt")
    if p.returncode != 0 or not os.path.isfile(wr):
        return [], [f"{cell} {corner} {stem}: ngspice exit {p.returncode}; see {d}/{stem}.log"]
    if kind == "tran":
        rows, errs = measure(cell, info, wr)
        if errs:
            return [], [f"{corner} {f} MHz {load} fF: " + e for e in errs]
        return [(cell, corner, f, load, w, pin, v, u) for w, pin, v, u in rows], []
    out, errs, idle = [], [], []
    vdd = CORNERS[corner][1]
    for line in open(wr):
        w = line.split()
        if len(w) == 6 and w[0] == "LEAK":
            idle.append(float(w[2]) * 1e12)
            out.append((cell, corner, "", "", "leakage", states[int(w[1][1:])], float(w[3]) * 1e12, "pW"))
            vy, vyn = float(w[4]), float(w[5])
            if (vy > 0.5 * vdd) == (vyn > 0.5 * vdd) or min(vy, vyn) > 0.1 * vdd or max(vy, vyn) < 0.9 * vdd:
                errs.append(f"{cell} {corner} leakage state {w[1]}: Y={vy:.3f} Y_N={vyn:.3f} not a dual-rail pair")
    if len(out) != len(states):
        errs.append(f"{cell} {corner}: leakage: {len(out)} states of {len(states)}")
    elif idle:
        out.insert(0, (cell, corner, "", "", "leakage", "!PC", sum(idle) / len(idle), "pW"))
    return out, errs


def fmt(v, unit):
    return f"{v:.4f}" if unit in ("ns", "fF") else f"{v:.3f}"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ,slow,fast")
    ap.add_argument("--cells", default=",".join(LOGIC))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--extract-dir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "liberty_adiabatic", "bench"))
    ap.add_argument("--table", default=os.path.join(ROOT, "lib", "char", "adiabatic_pins.csv"))
    a = ap.parse_args()
    corners = a.corner.split(",")
    cells = a.cells.split(",")
    try:
        for c in corners:
            if c not in CORNERS:
                raise Bad(f"unknown corner {c} (have {', '.join(CORNERS)})")
        for c in cells:
            if c not in LOGIC:
                raise Bad(f"unknown adiabatic logic cell {c}")
        nets = {}
        for c in sorted(set(cells) | {FAMILY_BUF[x.split('_')[0]] for x in cells}):
            nets[c] = subckt(os.path.join(a.extract_dir, c + ".spice"), c)
            for p in ("VDD", "VSS", "PC", "Y", "Y_N", "VNW", "VSUB", "PCT0", "PCT1", "PCT2", "PCT3"):
                if p not in nets[c][0]:
                    raise Bad(f"{a.extract_dir}/{c}.spice: port {p} missing")
    except Bad as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    jobs = []
    for corner in corners:
        d = os.path.join(a.out, corner)
        if os.path.isdir(d):
            shutil.rmtree(d)
        os.makedirs(d)
        spiceinit.write(d)
        for cell in cells:
            jobs.append(("leak", cell, corner, None, None, d, nets))
            for f in FREQS_MHZ:
                for load in LOADS_FF:
                    jobs.append(("tran", cell, corner, f, load, d, nets))
    rows, errs = [], []
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        for r, e in ex.map(run_point, jobs):
            rows += r
            errs += e
    for e in errs:
        print("ERROR " + e, file=sys.stderr)
    if errs:
        return 1
    # keep rows of cells/corners not run from the existing table
    keep = []
    if os.path.isfile(a.table):
        with open(a.table) as f:
            for r in csv.DictReader(f):
                if not (r["cell"] in cells and r["corner"] in corners):
                    keep.append(r)
    order = {c: i for i, c in enumerate(LOGIC)}
    corder = {c: i for i, c in enumerate(CORNERS)}
    allrows = [dict(zip(COLS, (c, k, str(f), str(l), w, p, fmt(v, u), u))) for c, k, f, l, w, p, v, u in rows] + keep
    allrows.sort(key=lambda r: (order[r["cell"]], corder[r["corner"]], r["what"] != "leakage",
                                int(r["freq_mhz"] or 0), int(r["load_ff"] or 0), r["what"], r["pin"]))
    buf = io.StringIO()
    w = csv.DictWriter(buf, COLS, lineterminator="\n")
    w.writeheader()
    w.writerows(allrows)
    tmp = a.table + ".tmp"
    with open(tmp, "w") as f:
        f.write(buf.getvalue())
    os.replace(tmp, a.table)
    print(f"{len(rows)} figures, {len(cells)} cells x {len(corners)} corners -> {a.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
