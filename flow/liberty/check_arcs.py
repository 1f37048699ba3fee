#!/usr/bin/env python3
"""Re-simulate one arc of every CMOS interface cell in ngspice and compare with the Liberty.

  check_arcs.py [--lib-dir lib/liberty] [--extract build/liberty/extract] [--out build/liberty/arcs]
                [--selftest]

Independent of char.py's benches and measurement code: one hand-written deck per corner and
check point holds all four cells, each with its own sources (ideal ramps, 20-80 % = the slew) and
load capacitor; ngspice measures the delay (50-50 %) and the output transition (20-80 %). The
Liberty file is parsed here and its NLDM tables interpolated bilinearly, as an STA tool does.
Arcs: cmos_icg CLK->GCLK rise, if_sync PC->Y rise, if_sense EN->Q rise (latch opening),
cmos_clkmux2 A0->X rise. Check points: (slew 0.3294 ns, load 0.0648 pF), a table grid point,
and (0.25 ns, 0.05 pF), between grid points. Pass: delay and transition within 10 % of the table
at every corner. --selftest: a Liberty copy with one delay halved (if_sense EN->Q cell_rise at
the grid point, typ) must fail.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

POINTS = [(0.3294, 0.0648), (0.25, 0.05)]
TOL = 0.10
# cell: (related pin, output pin, table, Liberty timing group)
ARCS = {"cmos_icg": ("CLK", "GCLK"), "if_sync": ("PC", "Y"), "if_sense": ("EN", "Q"), "cmos_clkmux2": ("A0", "X")}


# --------------------------------------------------------------------------------- Liberty reading

def group_body(text, start):
    """Text inside the braces of the group whose '{' is at or after start."""
    i = text.index("{", start)
    depth, j = 0, i
    while True:
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
        j += 1


def lib_table(text, cell, pin, related, table):
    """(index_1, index_2, values) of `table` in the timing group of cell/pin with related_pin."""
    c = group_body(text, text.index(f"cell ({cell})"))
    p = group_body(c, c.index(f"pin ({pin})"))
    for m in re.finditer(r"timing \(\)", p):
        t = group_body(p, m.start())
        if re.search(rf'related_pin : "{related}";', t):
            k = t.find(f"{table} (")
            if k < 0:
                continue
            body = group_body(t, k)
            nums = lambda s: [float(x) for x in re.findall(r"[-0-9.eE+]+", s)]
            i1 = nums(re.search(r"index_1 \((.*?)\);", body).group(1))
            i2 = nums(re.search(r"index_2 \((.*?)\);", body).group(1))
            vals = nums(re.search(r"values \((.*?)\);", body, re.S).group(1).replace("\\", ""))
            return i1, i2, [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]
    raise KeyError(f"{cell}/{pin}: no {table} related to {related}")


def interp(i1, i2, v, x, y):
    """Bilinear interpolation (extrapolation at the edges) as STA tools do."""
    def seg(ix, q):
        for k in range(len(ix) - 2):
            if q <= ix[k + 1]:
                return k
        return len(ix) - 2
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - tx) * (1 - ty) * v[a][b] + tx * (1 - ty) * v[a + 1][b] + (1 - tx) * ty * v[a][b + 1]
            + tx * ty * v[a + 1][b + 1])


# --------------------------------------------------------------------------------- the bench

def bench(corner, slew, load, netlists, ports):
    section, V, temp, _ = C.CORNERS[corner]
    R = slew / 0.6 * 1e-9
    c = load * 1e-12
    t1 = 1.0e-9
    L = [f"* check_arcs.py: {corner}, slew {slew} ns, load {load} pF", f".lib cornerMOSlv.lib {section}"]
    L += [f".include {n}" for n in netlists.values()]
    L += [f".temp {temp}", ".option trtol=1 reltol=1e-4", f"VDD VDD 0 {V}", "VSS VSS 0 0"]

    def pwl(*pts):
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"

    def inst(cell, conn):
        return f"X_{cell} " + " ".join(conn[p] for p in ports[cell]) + f" {cell}"

    # cmos_icg: GATE high, CLK rises at t1
    L.append(f"V_icg_clk icg_clk 0 {pwl((0, 0), (t1 - R / 2, 0), (t1 + R / 2, V))}")
    L.append(f"V_icg_gate icg_gate 0 {V}")
    L.append(inst("cmos_icg", {"VDD": "VDD", "VSS": "VSS", "CLK": "icg_clk", "GATE": "icg_gate", "GCLK": "icg_out"}))
    L.append(f"C_icg icg_out 0 {c}")
    # if_sync: D high, PC rises at t1
    L.append(f"V_sync_pc sync_pc 0 {pwl((0, 0), (t1 - R / 2, 0), (t1 + R / 2, V))}")
    L.append(f"V_sync_d sync_d 0 {V}")
    L.append(inst("if_sync", {"VDD": "VDD", "VSS": "VSS", "D": "sync_d", "PC": "sync_pc", "Y": "sync_y",
                              "Y_N": "sync_yn"}))
    L.append(f"C_sync_y sync_y 0 {c}")
    L.append(f"C_sync_yn sync_yn 0 {c}")
    # if_sense: EN high with A_N high (Q = 0), EN low, A_N low, A high, then EN rises at t1 + 1 ns
    f = 0.05e-9
    te = t1 + 1e-9
    L.append(f"V_sen_en sen_en 0 {pwl((0, V), (0.2e-9, V), (0.2e-9 + f, 0), (te - R / 2, 0), (te + R / 2, V))}")
    L.append(f"V_sen_an sen_an 0 {pwl((0, V), (0.4e-9, V), (0.4e-9 + f, 0))}")
    L.append(f"V_sen_a sen_a 0 {pwl((0, 0), (0.6e-9, 0), (0.6e-9 + f, V))}")
    L.append(inst("if_sense", {"VDD": "VDD", "VSS": "VSS", "A": "sen_a", "A_N": "sen_an", "EN": "sen_en", "Q": "sen_q"}))
    L.append(f"C_sen sen_q 0 {c}")
    # cmos_clkmux2: S low, A1 low, A0 rises at t1
    L.append(f"V_mux_a0 mux_a0 0 {pwl((0, 0), (t1 - R / 2, 0), (t1 + R / 2, V))}")
    L.append("V_mux_a1 mux_a1 0 0")
    L.append("V_mux_s mux_s 0 0")
    L.append(inst("cmos_clkmux2", {"VDD": "VDD", "VSS": "VSS", "A0": "mux_a0", "A1": "mux_a1", "S": "mux_s", "X": "mux_x"}))
    L.append(f"C_mux mux_x 0 {c}")
    tstop = te + R + 30e-9
    L.append(".control")
    L.append(f"tran 5p {tstop:.6g} 0 50p")
    for name, inp, out in (("cmos_icg", "icg_clk", "icg_out"), ("if_sync", "sync_pc", "sync_y"),
                           ("if_sense", "sen_en", "sen_q"), ("cmos_clkmux2", "mux_a0", "mux_x")):
        L.append(f"meas tran d_{name} trig v({inp}) val={V / 2} rise=1 targ v({out}) val={V / 2} rise=1")
        L.append(f"meas tran t_{name} trig v({out}) val={0.2 * V} rise=1 targ v({out}) val={0.8 * V} rise=1")
        L.append(f'echo "R {name} $&d_{name} $&t_{name}"')
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def simulate(work, extract):
    os.makedirs(work, exist_ok=True)
    C.prepare_work(work)
    netlists, ports = {}, {}
    for cell in C.CELLS:
        path, p = C.sim_netlist(cell, extract, work)
        netlists[cell], ports[cell] = os.path.abspath(path), p
    jobs = []
    for corner in C.CORNERS:
        for slew, load in POINTS:
            name = f"arcs_{corner}_{slew}_{load}"
            with open(os.path.join(work, name + ".sp"), "w") as f:
                f.write(bench(corner, slew, load, netlists, ports))
            jobs.append((corner, slew, load, name))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=C.PDK_ROOT)

    def run(job):
        corner, slew, load, name = job
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, capture_output=True, text=True, env=env)
        with open(os.path.join(work, name + ".log"), "w") as f:
            f.write(p.stdout + p.stderr)
        res = {}
        for line in p.stdout.splitlines():
            w = line.split()
            if w[:1] == ["R"] and len(w) == 4:
                res[w[1]] = (float(w[2]) * 1e9, float(w[3]) * 1e9)
        return job, res
    with cf.ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as ex:
        return list(ex.map(run, jobs))


def compare(lib_dir, sims):
    errs, rows = [], []
    for (corner, slew, load, _), res in sims:
        text = open(os.path.join(lib_dir, f"{C.LIBNAME}_{C.CORNERS[corner][3]}.lib")).read()
        for cell, (rel, out) in ARCS.items():
            if cell not in res:
                errs.append(f"{corner} {cell}: no simulation result")
                continue
            dsim, tsim = res[cell]
            dlib = interp(*lib_table(text, cell, out, rel, "cell_rise"), slew, load)
            tlib = interp(*lib_table(text, cell, out, rel, "rise_transition"), slew, load)
            ed, et = (dlib - dsim) / dsim, (tlib - tsim) / tsim
            ok = abs(ed) <= TOL and abs(et) <= TOL
            rows.append(f"{corner:4s} {cell:12s} {rel}->{out} rise  slew {slew:6.4f} load {load:6.4f}: delay sim {dsim:.4f} "
                        f"lib {dlib:.4f} ({ed * 100:+.1f} %), transition sim {tsim:.4f} lib {tlib:.4f} ({et * 100:+.1f} %)"
                        f"{'' if ok else '  FAIL'}")
            if not ok:
                errs.append(rows[-1])
    return errs, rows


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib-dir", default=os.path.join(C.ROOT, "lib/liberty"))
    ap.add_argument("--extract", default=os.path.join(C.ROOT, "build/liberty/extract"))
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build/liberty/arcs"))
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    C.ensure_cells(os.path.join(C.ROOT, "build/liberty/cells"), a.extract)
    sims = simulate(a.out, a.extract)
    errs, rows = compare(a.lib_dir, sims)
    for r in rows:
        print(r)
    print(f"arc check: {len(rows)} comparisons, {len(errs)} outside {TOL * 100:.0f} %")
    rc = 1 if errs else 0
    if a.selftest:
        with tempfile.TemporaryDirectory() as d:
            for f in os.listdir(a.lib_dir):
                shutil.copy(os.path.join(a.lib_dir, f), d)
            typ = os.path.join(d, f"{C.LIBNAME}_{C.CORNERS['typ'][3]}.lib")
            text = open(typ).read()
            # halve the if_sense EN->Q cell_rise value at (slew 0.3294, load 0.0648): row 4, column 4
            c0 = text.index("cell (if_sense)")
            k = text.index("cell_rise (", text.index('related_pin : "EN"', c0))
            v0 = text.index("values (", k)
            rows_txt = re.findall(r'"([^"]*)"', text[v0:text.index(");", v0)])
            row = rows_txt[3].split(", ")
            row[3] = f"{float(row[3]) / 2:.5g}"
            old, new = '"' + rows_txt[3] + '"', '"' + ", ".join(row) + '"'
            j = text.index(old, v0)
            text = text[:j] + new + text[j + len(old):]
            with open(typ, "w") as f:
                f.write(text)
            e2, _ = compare(d, sims)
            print(f"selftest: typ if_sense EN->Q cell_rise at (0.3294, 0.0648) halved: {len(e2)} failure(s)"
                  + (f"\n  {e2[0]}" if e2 else ""))
            if not e2:
                print("ERROR selftest: the damaged Liberty passed")
                rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
