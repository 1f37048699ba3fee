#!/usr/bin/env python3
"""Does Magic's C-only extraction with the kit's models at pre_layout=0 miss what the models'
layout estimate (pre_layout=1) adds?  (issue 16, "Characterisation fidelity", last paragraph)

    fidelity.py [--cells pfal_buf_x1,pfal_xor2_x1] [--variants a,b,c,d,e] [--freq 10] [--loads 0,50]
                [--work build/extract_fidelity] [--extract-dir DIR] [--jobs N] [--no-converge]
                [--converge-variants c] [--json OUT.json] [--fault strip-areas]

Draws the cells afresh (etchphase cell) and extracts them (flow/extract/extract.py --rc --check)
into WORK/, unless --extract-dir names an existing extraction.  Then runs the characterisation
bench of flow/char/bench.py (the same circuit, sources and measurement as lib/char: driver stages
and load are the family's x1 buffer, the DUT's energy per cycle over 8 measured cycles, typ) with
one netlist variant for every cell of the bench:

  a  schematic (cdl/<cell>.cdl)          models pre_layout=1 (the kit's default)
  b  schematic                           pre_layout=0
  c  Magic C only (<cell>.spice)         pre_layout=0      <- what lib/char uses
  d  Magic C only                        pre_layout=1
  e  Magic R+C (<cell>.rc.spice)         pre_layout=0
  f  Magic R+C                           pre_layout=1

--fault strip-areas adds variant "c-noarea": the C-only netlist with every device's as/ad/ps/pd
removed (the model then falls back to its own junction estimate) -- a planted extraction damage.

Simulator options (converged, kit-notes "ngspice accuracy"): reltol 1e-4, abstol 1e-15,
vntol 1e-8, chgtol 1e-18, maximum step T/1000; every point is run again with reltol and maximum
step halved (unless --no-converge) and the larger relative change is reported.

Second part (no transient): per device geometry of the cells, the gate capacitance Cgg from an
AC run (1 MHz) at Vgs = 0 and Vgs = VDD, pre_layout 1 vs 0, summed over each cell's devices, and
the capacitance Magic writes between each device's gate net and its source/drain nets.

Prints a table; --json writes every figure.  Exit 0, 1 when a simulation fails, 2 on bad input.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "char"))
import bench  # noqa: E402  (the characterisation bench lib/char is made with)
import measure  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
ETCH = os.path.join(ROOT, "target", "release", "etchphase")

BASE = {"reltol": 1e-4, "steps": 1000}
HALF = {"reltol": 5e-5, "steps": 2000}
VARIANTS = {
    "a": ("schematic", "cdl", 1),
    "b": ("schematic", "cdl", 0),
    "c": ("Magic C only", "c", 0),
    "d": ("Magic C only", "c", 1),
    "e": ("Magic R+C", "rc", 0),
    "f": ("Magic R+C", "rc", 1),
    "c-noarea": ("Magic C only, as/ad/ps/pd removed (planted fault)", "c-noarea", 0),
}
AREA_RE = re.compile(r"\s+(as|ad|ps|pd)=\S+", re.I)


class Bad(Exception):
    pass


def with_pre_layout(text, pre):
    """Every kit MOS call gets pre_layout=<pre> (explicit, also for 1, so the deck says it)."""
    out = []
    for line in text.splitlines():
        if line.startswith("X") and " sg13_lv_" in line:
            line = re.sub(r"\s+pre_layout=\S+", "", line) + f" pre_layout={pre}"
        out.append(line)
    return "\n".join(out)


def strip_areas(text):
    return "\n".join(AREA_RE.sub("", l) if l.startswith("X") and " sg13_lv_" in l else l for l in text.splitlines())


def netlist(cell, kind, extract_dir):
    if kind == "cdl":
        path = os.path.join(ROOT, "cdl", cell + ".cdl")
    else:
        path = os.path.join(extract_dir, cell + (".rc.spice" if kind == "rc" else ".spice"))
    if not os.path.isfile(path):
        raise Bad(f"{cell}: no netlist {path}")
    with open(path) as f:
        text = f.read()
    if kind == "cdl":
        return bench.cdl_to_ngspice(text)
    if kind == "c-noarea":
        return strip_areas(text)
    return text


def prepare(cells, work, jobs):
    """Cells drawn and extracted afresh in WORK (C only and R+C, checked against the CDL)."""
    if not os.path.isfile(ETCH):
        raise Bad(f"{ETCH}: not built (cargo build --release --locked)")
    cdir, edir = os.path.join(work, "cells"), os.path.join(work, "extract")
    os.makedirs(cdir, exist_ok=True)
    for c in cells:
        p = subprocess.run([ETCH, "cell", c, "--out", cdir], capture_output=True, text=True)
        if p.returncode != 0:
            raise Bad(f"{c}: etchphase cell failed: {p.stderr.strip()[-300:]}")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "extract", "extract.py"), "--gds-dir", cdir,
                        "--cells", ",".join(cells), "--out", edir, "--rc", "--check", "-j", str(jobs)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise Bad(f"extraction of {','.join(cells)} failed (exit {p.returncode}): {(p.stdout + p.stderr).strip()[-400:]}")
    return edir


def deck_for(cell, variant, f_mhz, load_ff, extract_dir, opts):
    _, kind, pre = VARIANTS[variant]
    need = sorted({cell, bench.FAMILY_BUF[bench.family(cell)]})
    nets = {c: with_pre_layout(netlist(c, kind, extract_dir), pre) for c in need}
    deck, info = bench.adiabatic_deck(cell, nets, "typ", f_mhz, os.devnull, load_ff=load_ff)
    T = info["T"]
    lines = deck.splitlines()
    tran = [i for i, l in enumerate(lines) if l.startswith(".tran")]
    if len(tran) != 1:
        raise Bad(f"{cell}: the bench deck has {len(tran)} .tran lines")
    stop = lines[tran[0]].split()[2]
    step = T / opts["steps"]
    lines[tran[0]] = f".tran {step:.4e} {stop} 0 {step:.4e}"
    lines.insert(1, f".options reltol={opts['reltol']:g} abstol=1e-15 vntol=1e-8 chgtol=1e-18")
    return "\n".join(lines) + "\n", info


def simulate(job):
    """job: (key, deck, info, rundir) -> (key, result dict)."""
    key, deck, info, d = job
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d)
    with open(os.path.join(d, "deck.cir"), "w") as f:
        f.write(deck)
    ctl = ["* fidelity run", ".control", "set noaskquit"] + bench.control_lines("deck.cir", "wave.txt") + \
          ["quit", ".endc", ".end"]
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write("\n".join(ctl) + "\n")
    env = pdk.env(OMP_NUM_THREADS="1")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    wave = os.path.join(d, "wave.txt")
    if p.returncode != 0 or not os.path.isfile(wave):
        return key, {"error": f"ngspice exited {p.returncode}, see {d}/ngspice.log"}
    r = measure.analyse(wave, info)
    os.remove(wave)
    out = {"energy_fj": r["energy_fj"], "errors": r["errors"], "seconds": round(time.time() - t0, 1)}
    with open(os.path.join(d, "result.json"), "w") as f:   # kept per run: a stopped sweep loses no finished point
        json.dump(out, f)
    return key, out


# ------------------------------------------------------------------ gate capacitance, device level

def geometries(text):
    """[(name, model, w_um, l_um, d, g, s, b)] of the kit MOS calls of a subcircuit text."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if not w or not w[0].upper().startswith("X") or len(w) < 6 or not w[5].startswith("sg13_lv_"):
            continue
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in w[6:] if "=" in t)}
        out.append((w[0], w[5], bench_si(par["w"]) * 1e6, bench_si(par["l"]) * 1e6, w[1], w[2], w[3], w[4]))
    return out


def bench_si(v):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([afpnum]?)", v.strip().lower())
    if not m:
        raise Bad(f"not a number: {v}")
    return float(m.group(1)) * {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def gate_caps(geoms, d, vdd=1.2):
    """Cgg (fF) of each (model, w, l) at Vgs = 0 and VDD, pre_layout 1 and 0, from AC at 1 MHz with
    drain, source and bulk on AC ground (NMOS: source/bulk 0 V, drain 0 V; PMOS: source/bulk VDD)."""
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d)
    lines = ["* gate capacitance", ".lib cornerMOSlv.lib mos_tt", ".temp 25"]
    keys = []
    for i, (model, w, l) in enumerate(geoms):
        pmos = "pmos" in model
        for vg in (0, 1):
            for pre in (1, 0):
                k = f"k{i}_{vg}_{pre}"
                rail = vdd if pmos else 0.0
                vgate = (vdd - vg * vdd) if pmos else vg * vdd
                lines.append(f"V{k} g{k} 0 DC {vgate} AC 1")
                lines.append(f"X{k} r{k} g{k} r{k} r{k} {model} w={w}u l={l}u pre_layout={pre}")
                lines.append(f"VR{k} r{k} 0 DC {rail}")
                keys.append((k, i, vg, pre))
    lines += [".control", "set noaskquit", "ac lin 1 1e6 1e6"]
    for k, *_ in keys:
        lines.append(f"let c_{k} = -imag(i(v{k}))/(2*pi*1e6)")
        lines.append(f"print c_{k}")
    lines += ["quit", ".endc", ".end"]
    with open(os.path.join(d, "cgg.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    env = pdk.env(OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "cgg.sp"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    vals = dict(re.findall(r"^c_(k\S+)\s*=\s*(\S+)", p.stdout, re.M))
    out = {}
    for k, i, vg, pre in keys:
        if k not in vals:
            raise Bad(f"gate capacitance run gave no value for {geoms[i]}: see {d}/ngspice.log")
        out[(i, vg, pre)] = float(vals[k]) * 1e15
    return out


def coupling(text, devs):
    """Magic's capacitance (fF) between each device's gate net and its drain/source nets, summed
    over the net pairs that are some device's gate and S/D (each pair once)."""
    pairs = set()
    for _, _, _, _, dn, g, s, _ in devs:
        for n in (dn, s):
            if n != g:
                pairs.add(frozenset((g, n)))
    tot = 0.0
    for line in text.splitlines():
        w = line.split()
        if w and w[0].upper().startswith("C") and len(w) >= 4 and frozenset((w[1], w[2])) in pairs:
            tot += bench_si(w[3]) * 1e15
    return tot, len(pairs)


def device_part(cells, extract_dir, d):
    geo_all = []
    per_cell = {}
    for c in cells:
        text = netlist(c, "c", extract_dir)
        devs = geometries(text)
        if not devs:
            raise Bad(f"{c}: no kit MOS devices in the extracted netlist")
        per_cell[c] = (text, devs)
        geo_all += [(m, w, l) for _, m, w, l, *_ in devs]
    uniq = sorted(set(geo_all))
    caps = gate_caps(uniq, d)
    out = {}
    for c, (text, devs) in per_cell.items():
        s = {(vg, pre): sum(caps[(uniq.index((m, w, l)), vg, pre)] for _, m, w, l, *_ in devs)
             for vg in (0, 1) for pre in (1, 0)}
        cpl, npairs = coupling(text, devs)
        areas = sum(1 for line in text.splitlines() if line.startswith("X") and " sg13_lv_" in line
                    and all(re.search(rf"\s{k}=", line) for k in ("as", "ad", "ps", "pd")))
        out[c] = {"devices": len(devs), "devices_with_as_ad_ps_pd": areas,
                  "cgg_off_pre1_ff": s[(0, 1)], "cgg_off_pre0_ff": s[(0, 0)],
                  "cgg_on_pre1_ff": s[(1, 1)], "cgg_on_pre0_ff": s[(1, 0)],
                  "magic_gate_sd_coupling_ff": cpl, "gate_sd_net_pairs": npairs}
    per_geom = [{"model": m, "w_um": w, "l_um": l, "cgg_off_pre1_ff": caps[(i, 0, 1)], "cgg_off_pre0_ff": caps[(i, 0, 0)],
                 "cgg_on_pre1_ff": caps[(i, 1, 1)], "cgg_on_pre0_ff": caps[(i, 1, 0)]} for i, (m, w, l) in enumerate(uniq)]
    return out, per_geom


# ------------------------------------------------------------------ main

def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", default="pfal_buf_x1,pfal_xor2_x1")
    ap.add_argument("--variants", default="a,b,c,d,e,f")
    ap.add_argument("--freq", type=float, default=10)
    ap.add_argument("--loads", default="0,50")
    ap.add_argument("--work", default=os.path.join("build", "extract_fidelity"))
    ap.add_argument("--extract-dir", help="use this extraction (<cell>.spice and .rc.spice) instead of extracting afresh")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--no-converge", action="store_true", help="skip the halved-tolerance rerun")
    ap.add_argument("--converge-variants", help="rerun only these variants with halved tolerances (default: all)")
    ap.add_argument("--fault", choices=["strip-areas"], action="append", default=[])
    ap.add_argument("--json")
    a = ap.parse_args()
    cells = [c for c in a.cells.split(",") if c]
    variants = [v for v in a.variants.split(",") if v]
    if "strip-areas" in a.fault:
        variants.append("c-noarea")
    bad = [v for v in variants if v not in VARIANTS]
    if bad or not cells:
        raise Bad(f"unknown variant(s) {bad}" if bad else "no cells")
    for c in cells:
        if bench.family(c) not in bench.FAMILY_BUF:
            raise Bad(f"{c}: not an adiabatic cell of a known family")
    try:
        loads = [float(x) for x in a.loads.split(",") if x]
    except ValueError:
        raise Bad(f"--loads {a.loads}: not numbers") from None
    if a.freq <= 0 or not loads:
        raise Bad("--freq must be > 0 and --loads not empty")
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    need = sorted(set(cells) | {bench.FAMILY_BUF[bench.family(c)] for c in cells})
    t0 = time.time()
    edir = os.path.abspath(a.extract_dir) if a.extract_dir else prepare(need, work, a.jobs)
    jobs = []
    for c in cells:
        for v in variants:
            for load in loads:
                half = not a.no_converge and (not a.converge_variants or v in a.converge_variants.split(","))
                sets = [("base", BASE)] + ([("half", HALF)] if half else [])
                for sname, opts in sets:
                    deck, info = deck_for(c, v, a.freq, load, edir, opts)
                    key = (c, v, load, sname)
                    jobs.append((key, deck, info, os.path.join(work, "runs", f"{c}_{v}_{load:g}fF_{sname}")))
    res = {}
    with cf.ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for key, r in ex.map(simulate, jobs):
            res[key] = r
    failed = [f"{k}: {r['error']}" for k, r in res.items() if "error" in r]
    failed += [f"{k}: functional: {r['errors'][0]}" for k, r in res.items() if r.get("errors")]
    dev, geoms = device_part(cells, edir, os.path.join(work, "cgg"))
    rows = []
    for c in cells:
        for load in loads:
            for v in variants:
                b = res[(c, v, load, "base")]
                h = res.get((c, v, load, "half"))
                if "error" in b:
                    continue
                conv = None if not h or "error" in h else abs(h["energy_fj"] - b["energy_fj"]) / b["energy_fj"]
                rows.append({"cell": c, "load_ff": load, "variant": v, "netlist": VARIANTS[v][0],
                             "pre_layout": VARIANTS[v][2], "energy_fj": b["energy_fj"],
                             "energy_half_fj": h["energy_fj"] if h and "error" not in h else None,
                             "convergence_rel": conv, "seconds": b["seconds"]})
    print(f"{'cell':14} {'load':>5} {'var':8} {'netlist':34} {'pre':>3} {'E fJ/cycle':>11} {'vs c':>7} {'conv':>8}")
    ref = {(r["cell"], r["load_ff"]): r["energy_fj"] for r in rows if r["variant"] == "c"}
    for r in rows:
        rc = ref.get((r["cell"], r["load_ff"]))
        rel = f"{(r['energy_fj'] / rc - 1) * 100:+6.1f}%" if rc else ""
        conv = f"{r['convergence_rel'] * 100:.3f}%" if r["convergence_rel"] is not None else "-"
        print(f"{r['cell']:14} {r['load_ff']:5g} {r['variant']:8} {r['netlist'][:34]:34} {r['pre_layout']:3} "
              f"{r['energy_fj']:11.4f} {rel:>7} {conv:>8}")
    for c, d in dev.items():
        print(f"{c}: {d['devices']} devices ({d['devices_with_as_ad_ps_pd']} with as/ad/ps/pd in the extraction); "
              f"sum Cgg off {d['cgg_off_pre1_ff']:.3f} / {d['cgg_off_pre0_ff']:.3f} fF, on {d['cgg_on_pre1_ff']:.3f} / "
              f"{d['cgg_on_pre0_ff']:.3f} fF (pre_layout 1 / 0); Magic gate-S/D coupling {d['magic_gate_sd_coupling_ff']:.3f} fF "
              f"over {d['gate_sd_net_pairs']} net pairs")
    print(f"{len(jobs)} simulations in {time.time() - t0:.0f} s")
    if a.json:
        with open(a.json + ".tmp", "w") as f:
            json.dump({"freq_mhz": a.freq, "corner": "typ", "extract_dir": edir, "options": {"base": BASE, "half": HALF},
                       "rows": rows, "devices": dev, "geometries": geoms, "failed": failed}, f, indent=1)
        os.replace(a.json + ".tmp", a.json)
    for f in failed:
        print(f"FIDELITY FAIL {f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Bad as e:
        print(f"fidelity.py: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyboardInterrupt:
        sys.exit(130)
