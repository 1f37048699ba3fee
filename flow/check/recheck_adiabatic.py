#!/usr/bin/env python3
"""Independent re-simulation of the adiabatic cells' characterisation (issue 15).

    recheck_adiabatic.py --extract-dir DIR --cells a,b,.. [--corner typ,slow] [--freq 10]
                         [--out build/recheck] [--table lib/char] [--json OUT.json] [--jobs N]
    recheck_adiabatic.py --measured OUT.json --table DIR      (compare saved figures only)

For every cell and corner, one point (default 10 MHz, no added load) of
  energy per cycle (fJ)     and     evaluate-to-hold delay (ns)
re-simulated by a bench written here, separately from flow/char/bench.py and measure.py, and
compared with the table rows (TABLE/<corner>.csv, load_ff 0) within 10 %.

The quantities are the ones docs/characterisation.md defines (so the two benches must agree):
  * the same circuit: ideal dual-rail levels -> stage 1 (PC0) -> stage 2 (PC1) -> DUT (PC2) ->
    one load cell (PC3), stages and load the DUT family's x1 buffer, all Magic-extracted, with
    the kit's MOS models at pre_layout=0; every cell's well on its VDD, substrate on ground and
    its four Metal3 phase tracks on copies of the four clocks;
  * four-phase trapezoidal clocks 0..VDD, each quarter period a ramp or a plateau, PCk rising
    during [kT/4, (k+1)T/4]; inputs counting through every combination (bit i of the cycle index
    on the i-th input pair in port order), changing once per cycle in PC0's wait; 3 cycles to
    fill the pipeline, 8 measured;
  * energy per cycle: the energy delivered to the DUT through its PC pin and its VDD (and well)
    pins over the 8 measured whole cycles, divided by 8;
  * delay: PC2 through 10 % of VDD rising to the output that is high in the hold window through
    90 % of its value in the middle of the hold window, averaged over the measured cycles.

What is written differently, on purpose: the netlist is read here from the extraction (own
parser); the clocks are explicit PWL corners, not PULSE sources; the DUT's current is taken by
0 V ammeters in series with its PC and VDD pins (the DUT shares its supplies with nothing else
only through them), not from separate DUT supplies; the simulation runs near converged
tolerances (reltol 1e-4, abstol 1e-15, vntol 1e-8, chgtol 1e-18, maximum step T/1000 (T/4000 gives the same figures); kit-notes,
"ngspice accuracy": pfal_buf_x1 typ 10 MHz gave 0.46236 fJ, at reltol 1e-5 0.46230 fJ for 1.6x
the time; char's default tolerances and T/800 step give 0.466) and writes an ASCII raw file that is read and integrated here over the simulator's
own time points; the clock's 10 % point is taken from the clock's definition.

Exit 0 when every figure is within 10 %, 1 when one is not (a line per figure on stderr), 2 on
bad input (missing netlist, table or row).
"""
import argparse
import concurrent.futures as cf
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import time
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = pdk.PDK_ROOT
TOL = 0.10
OPTIONS = ".options reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18"
# Maximum step T/STEPS: T/1000 and T/4000 gave the same figures (pfal_buf_x1 typ 0.46236 / 0.46236 fJ,
# pfal_xor2_x1 2.65037 / 2.65049 fJ, delays equal to 0.1 ps); all 10 cells at typ and slow took
# 225 s of CPU at T/1000 against 4887 s at T/4000 (measured 2026-12-16).
STEPS = 1000

# name: (kit model section, supply V, temperature C) -- the kit's Liberty corners
CORNER = {"typ": ("mos_tt", 1.20, 25.0), "slow": ("mos_ss", 1.08, 125.0),
          "fast": ("mos_ff", 1.32, -40.0), "sf": ("mos_sf", 1.20, 25.0), "fs": ("mos_fs", 1.20, 25.0)}
FILL, MEAS = 3, 8
DRIVER = {"pfal": "pfal_buf_x1", "ecrl": "ecrl_buf_x1", "n2n2p": "n2n2p_buf_x1"}


class BadInput(Exception):
    pass


# ------------------------------------------------------------------ netlist

def read_subckt(path, name):
    """(ports, subcircuit text for ngspice) of .subckt name in an extracted netlist; the kit's
    MOS instances get pre_layout=0 (the extraction carries the real parasitics)."""
    if not os.path.isfile(path):
        raise BadInput(f"{name}: no extracted netlist {path}")
    logical = []
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            if s.startswith("+") and logical:
                logical[-1] += " " + s[1:]
            else:
                logical.append(s)
    out, ports, inside = [], None, False
    for s in logical:
        w = s.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == name:
            inside, ports = True, [p for p in w[2:] if "=" not in p]
        if inside:
            if w[0][0] in "xX" and any(t in ("sg13_lv_nmos", "sg13_lv_pmos") for t in w):
                s = s + " pre_layout=0"
            out.append(s)
            if w[0].lower() == ".ends":
                break
    if ports is None:
        raise BadInput(f"{name}: no .subckt {name} in {path}")
    return ports, "\n".join(out)


def input_pairs(ports):
    return [p for p in ports if p not in ("Y", "Y_N") and not p.endswith("_N") and p + "_N" in ports]


# ------------------------------------------------------------------ deck

def clock_pwl(k, vdd, T, cycles):
    """PCk: 0 until kT/4, then per period: ramp up T/4, plateau T/4, ramp down T/4, 0 for T/4."""
    pts = [(0.0, 0.0)]
    n = 0
    while True:
        t = n * T + k * T / 4
        if t > cycles * T:
            break
        pts += [(t, 0.0), (t + T / 4, vdd), (t + T / 2, vdd), (t + 3 * T / 4, 0.0)]
        n += 1
    if pts[1][0] == 0.0:
        pts = pts[1:]
    return " ".join(f"{t:.9e} {v:g}" for t, v in pts)


def level_pwl(values, vdd, T):
    """An ideal level: the value of cycle c is set in the middle of PC0's wait of cycle c-1."""
    e = T / 200
    pts = [(0.0, values[0] * vdd)]
    for c in range(1, len(values)):
        if values[c] != values[c - 1]:
            t = (c - 1) * T + 7 * T / 8
            pts += [(t, values[c - 1] * vdd), (t + e, values[c] * vdd)]
    return " ".join(f"{t:.9e} {v:g}" for t, v in pts)


def write_deck(cell, nets, corner, f_mhz, raw_name):
    section, vdd, temp = CORNER[corner]
    T = 1e-6 / f_mhz
    cycles = FILL + MEAS
    drv = DRIVER[cell.split("_")[0]]
    dports, _ = nets[cell]
    bports, _ = nets[drv]
    ins = input_pairs(dports)
    if not ins:
        raise BadInput(f"{cell}: no dual-rail input pair among ports {dports}")
    L = [f"* independent re-simulation of {cell}, {corner} ({section} {vdd} V {temp} C), {f_mhz} MHz",
         f".lib cornerMOSlv.lib {section}", f".temp {temp}",
         OPTIONS]
    for name in sorted({cell, drv}):
        L.append(nets[name][1])
    L.append(f"Vsup vsup 0 {vdd}")
    for k in range(4):
        L.append(f"Vclk{k} clk{k} 0 PWL({clock_pwl(k, vdd, T, cycles)})")
        L.append(f"Vtrk{k} trk{k} 0 PWL({clock_pwl(k, vdd, T, cycles)})")

    def x(name, sub, ports, pins, vdd_node):
        pins = dict(pins, VDD=vdd_node, VNW=vdd_node, VSS="0", VSUB="0", **{f"PCT{k}": f"trk{k}" for k in range(4)})
        missing = [p for p in ports if p not in pins]
        if missing:
            raise BadInput(f"{sub}: port(s) {missing} not known to the bench")
        return f"X{name} " + " ".join(pins[p] for p in ports) + f" {sub}"

    for i, p in enumerate(ins):
        bit = [(c >> i) & 1 for c in range(cycles)]
        L.append(f"Vin_{p} in_{p} 0 PWL({level_pwl(bit, vdd, T)})")
        L.append(f"Vin_{p}_N in_{p}_N 0 PWL({level_pwl([1 - b for b in bit], vdd, T)})")
        L.append(x(f"a_{p}", drv, bports, {"A": f"in_{p}", "A_N": f"in_{p}_N", "Y": f"a_{p}", "Y_N": f"a_{p}_N",
                                            "PC": "clk0"}, "vsup"))
        L.append(x(f"b_{p}", drv, bports, {"A": f"a_{p}", "A_N": f"a_{p}_N", "Y": f"b_{p}", "Y_N": f"b_{p}_N",
                                            "PC": "clk1"}, "vsup"))
    pins = {"Y": "out", "Y_N": "out_n", "PC": "dut_pc"}
    for p in ins:
        pins[p], pins[p + "_N"] = f"b_{p}", f"b_{p}_N"
    # The DUT's only connections to the supplies: through these two ammeters.
    L.append("Vam_pc clk2 dut_pc 0")
    L.append("Vam_vdd vsup dut_vdd 0")
    L.append(x("dut", cell, dports, pins, "dut_vdd"))
    L.append(x("load", drv, bports, {"A": "out", "A_N": "out_n", "Y": "ld", "Y_N": "ld_n", "PC": "clk3"}, "vsup"))
    L += [".control", "set filetype=ascii",
          f"tran {T / STEPS:.6e} {cycles * T:.9e} 0 {T / STEPS:.6e}",
          f"write {raw_name} v(clk2) v(dut_pc) v(dut_vdd) i(Vam_pc) i(Vam_vdd) v(out) v(out_n)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", {"T": T, "vdd": vdd, "inputs": ins}


# ------------------------------------------------------------------ raw data

def read_ascii_raw(path):
    with open(path) as f:
        text = f.read()
    head, _, body = text.partition("\nValues:\n")
    names = []
    invars = False
    npts = None
    for line in head.splitlines():
        if line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        if line.startswith("Variables:"):
            invars = True
            continue
        if invars:
            w = line.split()
            if len(w) >= 2 and w[0].isdigit():
                names.append(w[1].lower())
    tok = body.split()
    n = len(names)
    cols = {nm: [] for nm in names}
    for i in range(0, len(tok) - n, n + 1):
        for j, nm in enumerate(names):
            cols[nm].append(float(tok[i + 1 + j]))
    if npts is None or len(cols["time"]) != npts:
        raise RuntimeError(f"{path}: raw file incomplete ({len(cols.get('time', []))} of {npts} points)")
    return cols


def figures(cols, T, vdd):
    t = cols["time"]
    p = [a * b + c * d for a, b, c, d in zip(cols["v(dut_pc)"], cols["i(vam_pc)"],
                                              cols["v(dut_vdd)"], cols["i(vam_vdd)"])]
    t0, t1 = FILL * T, (FILL + MEAS) * T

    def at(v, x):
        for i in range(1, len(t)):
            if t[i] >= x:
                return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        return v[-1]

    # Trapezoids over the simulator's own points, the window's ends interpolated.
    e = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        e += 0.5 * (at(p, a) + at(p, b)) * (b - a) if (a != t[i - 1] or b != t[i]) else 0.5 * (p[i - 1] + p[i]) * (b - a)
    y, yn = cols["v(out)"], cols["v(out_n)"]
    delays = []
    for c in range(FILL, FILL + MEAS):
        mid = c * T + 7 * T / 8
        vy, vyn = at(y, mid), at(yn, mid)
        hi = y if vy > vyn else yn
        level = 0.9 * max(vy, vyn)
        ts = c * T + T / 2 + 0.1 * T / 4          # PC2's ramp: 0 at T/2, VDD at 3T/4
        te = None
        for i in range(1, len(t)):
            if t[i] <= ts:
                continue
            if t[i] > c * T + T:
                break
            if hi[i - 1] < level <= hi[i]:
                te = t[i - 1] + (t[i] - t[i - 1]) * (level - hi[i - 1]) / (hi[i] - hi[i - 1])
                break
        if te is None:
            raise RuntimeError(f"cycle {c}: the high output never reaches 90 % of its hold value")
        delays.append(te - ts)
    return e / MEAS * 1e15, sum(delays) / len(delays) * 1e9


def simulate(cell, corner, f_mhz, nets, out):
    d = os.path.join(out, f"{cell}_{corner}")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    spiceinit.write(d)
    deck, info = write_deck(cell, nets, corner, f_mhz, "run.raw")
    with open(os.path.join(d, "deck.cir"), "w") as f:
        f.write(deck)
    env = pdk.env()
    s = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or not os.path.isfile(os.path.join(d, "run.raw")):
        raise RuntimeError(f"{cell} {corner}: ngspice exited {p.returncode}, see {d}/ngspice.log")
    e, dl = figures(read_ascii_raw(os.path.join(d, "run.raw")), info["T"], info["vdd"])
    os.remove(os.path.join(d, "run.raw"))  # waveforms are large; the figures are kept in the JSON
    return {"cell": cell, "corner": corner, "freq_mhz": f_mhz, "energy_fj": e, "delay_eh_ns": dl,
            "seconds": round(time.time() - s, 1)}


# ------------------------------------------------------------------ compare

def table_rows(table_dir, corner):
    path = os.path.join(table_dir, corner + ".csv")
    if not os.path.isfile(path):
        raise BadInput(f"no table {path}")
    with open(path) as f:
        return {(r["cell"], float(r["freq_mhz"]), float(r["load_ff"])): r for r in csv.DictReader(f)}


def compare(measured, table_dir):
    """-> (lines, failures, worst relative error) for every measured figure against the table."""
    lines, fails, worst = [], [], (0.0, "")
    tables = {}
    for m in measured:
        if m["corner"] not in tables:
            tables[m["corner"]] = table_rows(table_dir, m["corner"])
        row = tables[m["corner"]].get((m["cell"], float(m["freq_mhz"]), 0.0))
        if row is None:
            raise BadInput(f"{m['cell']}: no row at {m['corner']} {m['freq_mhz']} MHz load 0 in {table_dir}")
        for col in ("energy_fj", "delay_eh_ns"):
            ref = float(row[col])
            err = abs(m[col] - ref) / abs(ref) if ref else float("inf")
            what = f"{m['cell']} {m['corner']} {m['freq_mhz']} MHz {col}: re-simulated {m[col]:.4f}, table {ref}"
            lines.append(f"{what} ({100 * err:.2f} %)")
            if err > worst[0]:
                worst = (err, what)
            if not err <= TOL:
                fails.append(f"{what}: {100 * err:.1f} % apart, beyond {100 * TOL:.0f} %")
    return lines, fails, worst


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--extract-dir")
    ap.add_argument("--cells")
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--freq", type=float, default=10)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "recheck"))
    ap.add_argument("--table", help="compare with TABLE/<corner>.csv")
    ap.add_argument("--json", help="write the re-simulated figures here")
    ap.add_argument("--measured", help="compare these saved figures (a --json file); no simulation")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    f_mhz = int(a.freq) if a.freq == int(a.freq) else a.freq
    try:
        if a.measured:
            if not a.table:
                raise BadInput("--measured needs --table")
            if not os.path.isfile(a.measured):
                raise BadInput(f"no file {a.measured}")
            with open(a.measured) as f:
                measured = json.load(f)["figures"]
        else:
            if not a.extract_dir or not a.cells:
                raise BadInput("--extract-dir and --cells are needed to simulate")
            cells = [c for c in a.cells.split(",") if c]
            corners = [c for c in a.corner.split(",") if c]
            bad = [c for c in corners if c not in CORNER] + [c for c in cells if c.split("_")[0] not in DRIVER]
            if bad:
                raise BadInput(f"unknown corner or not an adiabatic cell: {', '.join(bad)}")
            nets = {}
            for c in set(cells) | {DRIVER[c.split("_")[0]] for c in cells}:
                nets[c] = read_subckt(os.path.join(a.extract_dir, c + ".spice"), c)
            os.makedirs(a.out, exist_ok=True)
            t0 = time.time()
            with cf.ThreadPoolExecutor(max(1, a.jobs)) as ex:
                futs = [ex.submit(simulate, c, k, f_mhz, nets, a.out) for k in corners for c in cells]
                measured, errs = [], []
                for fu in futs:
                    try:
                        measured.append(fu.result())
                    except RuntimeError as e:
                        errs.append(str(e))
            if errs:
                print("recheck_adiabatic: " + "; ".join(errs), file=sys.stderr)
                return 1
            print(f"{len(measured)} points ({len(cells)} cells x {len(corners)} corners, {f_mhz} MHz) simulated in "
                  f"{time.time() - t0:.0f} s")
            if a.json:
                with open(a.json + ".tmp", "w") as f:
                    json.dump({"freq_mhz": f_mhz, "figures": measured}, f, indent=1)
                os.replace(a.json + ".tmp", a.json)
        if not a.table:
            for m in measured:
                print(f"{m['cell']} {m['corner']}: {m['energy_fj']:.4f} fJ, {m['delay_eh_ns']:.4f} ns")
            return 0
        lines, fails, worst = compare(measured, a.table)
    except BadInput as e:
        print(f"recheck_adiabatic: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"worst: {100 * worst[0]:.2f} % ({worst[1]})")
    for l in fails:
        print(f"RECHECK FAIL {l}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
