#!/usr/bin/env python3
"""The CMOS interface cells' extracted netlists against their Verilog models, window by window.

  check_function.py [--corners typ,slow] [--cells a,b] [--random N] [--seed S]
                    [--model lib/verilog/etchphase_cmos.v] [--extract DIR] [--out build/cmos_function]
                    [--model-faults FILE] [--damage RECIPE ...] [--bin target/release/etchphase] [--jobs N]

For cmos_icg, cmos_clkmux2, if_sync, if_sense: the Magic extraction (C only, as flow/extract
writes it; the cells carry their well and substrate ties, so the well is VDD and the substrate VSS,
checked) runs in ngspice with the kit's models at each corner (flow/liberty/common.py: typ mos_tt
1.20 V 25 C, slow mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C), pre_layout=0 on every device, its
CMOS inputs driven by two kit sg13g2_buf_1 from ideal sources, its phase-shaped inputs by 5 ns
trapezoids, every output loading one kit sg13g2_buf_1; the same stimulus (function_stimulus.py:
an exhaustive part, then --random slots or cycles from a fixed seed) runs in Icarus on the Verilog
model (-gspecify; -Ttyp at typ, -Tmax at slow, -Tmin at fast, the model's min:typ:max being
fast:typ:slow). The time axis is cut into windows; in each, per output, ngspice gives the number of
changes between the bands below 0.2 VDD and above 0.8 VDD and the band at the window's end ("x"
between them, "R" for a visit between them that returns: a runt or glitch), Icarus the number of
changes and the value at the end. Every window must give the same, and neither x nor R.

Cells are drawn and extracted (with --check against cdl/) into <out>/cells and <out>/extract,
unless --extract names an extraction made by the same run.
--model-faults FILE: each [[fault]] (cell, find, replace) is applied once to a copy of the model,
which must then differ from the same ngspice runs at every corner.
--damage RECIPE (repeatable, tests/cases/cmos_function/*.toml): the recipe's cell drawn with the
damage (etchphase cell --damage), extracted without the CDL check, simulated on the same stimulus:
it must differ from the model at every corner in each output its [expect] names.
Exit 0: every cell equals its model and every planted fault is caught; 1 otherwise; 2 bad input.
"""
import argparse
import bisect
import concurrent.futures as cf
import json
import os
import resource
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import common as C  # noqa: E402  (corners, kit paths, cell names, fresh_cells)
import function_stimulus as S  # noqa: E402  (the stimulus and its two renderings)
sys.path.insert(0, os.path.join(C.ROOT, "flow", "char"))
import bench  # noqa: E402  (post_layout, cdl_ports)
import measure  # noqa: E402  (read_wrdata, interp)
import runctl  # noqa: E402  (one-line errors, list options)
sys.path.insert(0, os.path.join(C.ROOT, "flow", "verilog"))
import stream_check  # noqa: E402  (run_icarus: the Verilog side, as in the adiabatic check)
sys.path.insert(0, os.path.join(C.ROOT, "flow"))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)

runctl.PROG = "check_function.py"
KIT_SPICE = os.path.join(C.KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
DRIVER = "sg13g2_buf_1"          # two in series in front of every CMOS input; one as each output's load
LOW, HIGH = 0.2, 0.8             # fractions of VDD: below LOW a 0, above HIGH a 1
TMAX_PS = 100                    # ngspice's largest step: the same tokens as 20 ps on every cell (typ,
                                 # 8 random), a third of the CPU; input edges are breakpoints anyway
DELAYS = {"typ": "typ", "slow": "max", "fast": "min"}   # the model's min:typ:max is fast:typ:slow
TIES = {"VDD": "vdd", "VSS": "0", "VNW": "vdd", "VSUB": "0"}


class Fail(Exception):
    """A run that could not give a result (ngspice or the model failed): a failed check."""


# ------------------------------------------------------------------------------- ngspice side

def deck(sched, ports, corner, netlist, wr):
    section, vdd, temp, _ = C.CORNERS[corner]
    with open(KIT_SPICE) as f:
        bports = bench.cdl_ports(f.read(), DRIVER)

    def buf(name, a, x):
        conn = {"A": a, "X": x, "VDD": "vdd", "VSS": "0"}
        return f"X{name} " + " ".join(conn[p] for p in bports) + f" {DRIVER}"

    L = [f"* etchphase flow/liberty/check_function.py: {sched.cell} at {corner} ({section}, {vdd} V, {temp} C)",
         f".lib cornerMOSlv.lib {section}", f".include {KIT_SPICE}", f".include {netlist}", f".temp {temp}",
         f"VVDD vdd 0 {vdd}"]
    for p in sched.kind:
        n = p.lower()
        if sched.kind[p] == "cmos":
            L += [f"V{p} {n}_src 0 {sched.pwl(p, vdd)}", buf(f"D1_{p}", f"{n}_src", f"{n}_b1"), buf(f"D2_{p}", f"{n}_b1", n)]
        else:
            L.append(f"V{p} {n} 0 {sched.pwl(p, vdd)}")
    conn = {p: p.lower() for p in list(sched.kind) + sched.outputs}
    conn.update(TIES)
    other = [p for p in ports if p not in conn]
    if other:
        raise Fail(f"{sched.cell}: the extraction has ports the bench cannot tie: {', '.join(other)}")
    L.append("XDUT " + " ".join(conn[p] for p in ports) + f" {sched.cell}")
    L += [buf(f"L_{o}", o.lower(), f"{o.lower()}_load") for o in sched.outputs]
    probes = " ".join(f"v({n.lower()})" for n in sched.outputs + list(sched.kind))
    L += [".control", f"tran 10p {sched.t_end:.4f}n 0 {TMAX_PS}p", f"wrdata {wr} {probes}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_spice(sched, corner, spice_path, folder):
    """The cell's extraction (spice_path) on the schedule at the corner in its own folder ->
    {output: [analog_token(...) per window]}."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    spiceinit.write(folder)
    text = open(spice_path).read()
    try:
        ports = bench.cdl_ports(text, sched.cell)
    except KeyError:
        raise Fail(f"{spice_path}: no .subckt {sched.cell}") from None
    netlist = os.path.join(folder, sched.cell + ".spice")
    with open(netlist, "w") as f:
        f.write(bench.post_layout(text) + "\n")
    wr = os.path.join(folder, "wave.txt")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck(sched, ports, corner, netlist, wr))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=C.PDK_ROOT)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    if p.returncode != 0 or not os.path.exists(wr):
        raise Fail(f"{sched.cell} {corner}: ngspice exited {p.returncode} (see {folder}/ngspice.log)")
    vdd = C.CORNERS[corner][1]
    t, cols = measure.read_wrdata(wr, len(sched.outputs) + len(sched.kind))
    if not t or t[-1] < sched.windows[-1][1] * 1e-9 * (1 - 1e-9):
        raise Fail(f"{sched.cell} {corner}: ngspice stopped early (see {folder}/ngspice.log)")
    return {o: [analog_token(t, cols[i], w[0] * 1e-9, w[1] * 1e-9, vdd) for w in sched.windows]
            for i, o in enumerate(sched.outputs)}


def analog_token(t, v, t0, t1, vdd):
    """One output over [t0, t1] as the bands see it -> (token, min V, max V, V at t1). Token: the
    number of moves from one band to the other and the band at t1 ("0", "1"; "x" between them), or
    "R" when it left a band into the middle and came back (a runt or glitch)."""
    i0, i1 = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    pts = [measure.interp(t, v, t0)] + v[i0:i1] + [measure.interp(t, v, t1)]
    band = lambda x: "0" if x < LOW * vdd else "1" if x > HIGH * vdd else "m"
    cur, mid, n, runt = None, False, 0, False
    for x in pts:
        b = band(x)
        if b == "m":
            mid = True
            continue
        if cur is not None and b != cur:
            n += 1
        elif cur is not None and mid:
            runt = True
        cur, mid = b, False
    end = band(pts[-1])
    return ("R" if runt else f"{n}{'x' if end == 'm' else end}"), min(pts), max(pts), pts[-1]


# ------------------------------------------------------------------------------- Verilog side

def run_model(sched, corner, model, folder):
    """The model on the schedule -> {output: [token per window]} (token: changes and end value)."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    try:
        out = stream_check.run_icarus(model, sched.testbench(list(sched.kind) + sched.outputs), folder,
                                      DELAYS[corner], name="tb_function")
    except stream_check.ModelRunError as e:
        raise Fail(str(e)) from None
    got = {o: [None] * len(sched.windows) for o in sched.outputs}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "W" and w[2] in got:
            got[w[2]][int(w[1])] = f"{w[4]}{w[3].lower()}"
    for o, v in got.items():
        if None in v:
            raise Fail(f"{sched.cell} {corner}: the model gave no value of {o} in window {v.index(None)} ({folder})")
    return got


def compare(sched, spice, model):
    """-> [one line per differing window and output] (x or R on either side differs too)."""
    bad = []
    for o in sched.outputs:
        for k, ((tok, lo, hi, _), m) in enumerate(zip(spice[o], model[o])):
            if tok != m or tok == "R" or "x" in tok or "z" in m:
                t0, t1, what = sched.windows[k]
                bad.append(f"window {k} ({what}, {t0:g}-{t1:g} ns; {sched.describe(t0, t1)}): {o} ngspice {tok} "
                           f"({lo:.2f}..{hi:.2f} V), Verilog {m}")
    return bad


# ------------------------------------------------------------------------------- the runs

def simulate(jobs, tasks):
    """tasks: {key: (function, args)} run on `jobs` threads, the ngspice runs first (the long ones)
    -> {key: result or Fail}."""
    def one(item):
        k, (fn, args) = item
        try:
            return k, fn(*args)
        except Fail as e:
            return k, e
    with cf.ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(ex.map(one, sorted(tasks.items(), key=lambda kv: (kv[1][0] is run_model, kv[0]))))


def run_good(sched, corner, extract_dir, folder):
    """run_spice on the cell's extraction, which must have its well on VDD and its substrate on VSS
    (the cell's own ties: nothing floats)."""
    with open(os.path.join(extract_dir, sched.cell + ".ports.json")) as f:
        pj = json.load(f)
    if pj.get("well") != "VDD" or pj.get("substrate") != "VSS":
        raise Fail(f"{sched.cell}: well {pj.get('well')}, substrate {pj.get('substrate')} in {extract_dir}: "
                   f"not tied to VDD / VSS")
    return run_spice(sched, corner, os.path.join(extract_dir, sched.cell + ".spice"), folder)


def load_model_faults(path, model):
    """The [[fault]] entries of path, each applied to the model's text -> [(name, cell, faulty text)]."""
    try:
        with open(path, "rb") as f:
            faults = tomllib.load(f).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        runctl.fail(f"--model-faults {path}: {e}")
    text = open(model).read()
    out = []
    for fl in faults:
        name, cell, find, repl = (fl.get(k) for k in ("name", "cell", "find", "replace"))
        if not all(isinstance(x, str) for x in (name, cell, find, repl)) or cell not in S.CELLS:
            runctl.fail(f"--model-faults {path}: a [[fault]] needs name, cell (one of {', '.join(S.CELLS)}), find, replace")
        if text.count(find) != 1:
            runctl.fail(f"--model-faults {path}: fault {name}: {find!r} occurs {text.count(find)} times in {model} (once wanted)")
        out.append((name, cell, text.replace(find, repl)))
    if not out:
        runctl.fail(f"--model-faults {path}: no [[fault]]")
    return out


def load_recipe(recipe):
    """A damage recipe for this check -> (name, cell, outputs that must differ)."""
    try:
        with open(recipe, "rb") as f:
            rec = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        runctl.fail(f"--damage {recipe}: {e}")
    cell, exp = rec.get("cell"), rec.get("expect", {}).get("function", {})
    outs = exp.get("outputs") if isinstance(exp, dict) else None
    if cell not in S.CELLS or not outs or not set(outs) <= set(S.OUTPUTS[cell]):
        runctl.fail(f"--damage {recipe}: needs cell (one of {', '.join(S.CELLS)}) and [expect.function] outputs "
                    f"(outputs of the cell)")
    return os.path.basename(recipe).rsplit(".", 1)[0], cell, outs


def damaged_extraction(recipe, cell, etch, d):
    """The recipe's cell drawn with its damage into d/cells and extracted (no CDL check) into d/extract."""
    if os.path.isdir(d):
        shutil.rmtree(d)
    p = subprocess.run([etch, "cell", cell, "--out", os.path.join(d, "cells"), "--damage", recipe],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise Fail(f"{recipe}: etchphase cell could not draw it: {(p.stderr.strip().splitlines() or ['?'])[-1]}")
    x = subprocess.run([sys.executable, os.path.join(C.ROOT, "flow/extract/extract.py"), "--gds-dir",
                        os.path.join(d, "cells"), "--cells", cell, "--out", os.path.join(d, "extract")],
                       capture_output=True, text=True)
    if x.returncode != 0:
        raise Fail(f"{recipe}: extraction of the damaged {cell} failed: {(x.stdout + x.stderr).strip().splitlines()[-1:]}")
    return os.path.join(d, "extract")


def main():
    ap = runctl.Parser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cells", default=",".join(S.CELLS))
    ap.add_argument("--random", type=int, default=64, help="random slots or cycles per cell after the exhaustive part")
    ap.add_argument("--seed", type=int, default=S.SEED)
    ap.add_argument("--model", default=os.path.join(C.ROOT, "lib", "verilog", "etchphase_cmos.v"))
    ap.add_argument("--extract", help="an extraction of the cells made by the same run")
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build", "cmos_function"))
    ap.add_argument("--model-faults", help="TOML of [[fault]] cell/find/replace: each faulty model must fail")
    ap.add_argument("--damage", action="append", default=[], help="a damage recipe: its cell must fail")
    ap.add_argument("--stimulus-fault", action="append", default=[], choices=sorted(S.STIMULUS_FAULTS),
                    help="a planted stimulus the good cell must fail on")
    ap.add_argument("--bin", default=os.path.join(C.ROOT, "target", "release", "etchphase"))
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    a.out, a.model = os.path.abspath(a.out), os.path.abspath(a.model)
    a.extract = a.extract and os.path.abspath(a.extract)
    try:
        corners = runctl.split_list("--corners", a.corners, list(C.CORNERS))
        cells = runctl.split_list("--cells", a.cells, S.CELLS)
        runctl.check_tools()
        runctl.check_folder("--out", a.out)
    except runctl.Bad as e:
        runctl.fail(str(e))
    if a.random < 0 or a.jobs < 1:
        runctl.fail("--random must be 0 or more and --jobs 1 or more")
    for opt, f in [("--model", a.model), ("--model-faults", a.model_faults)] + [("--damage", r) for r in a.damage]:
        if f and not os.path.isfile(f):
            runctl.fail(f"{opt} {f}: no such file")
    if (a.damage or not a.extract) and not os.access(a.bin, os.X_OK):
        runctl.fail(f"--bin {a.bin}: not an executable (cargo build --release --locked)")
    if a.extract:
        missing = [f for c in S.CELLS for f in (c + ".spice", c + ".ports.json")
                   if not os.path.isfile(os.path.join(a.extract, f))]
        if missing:
            runctl.fail(f"--extract {a.extract}: {missing[0]} missing")
    loaded = load_model_faults(a.model_faults, a.model) if a.model_faults else []
    recipes = [(r,) + load_recipe(r) for r in a.damage]
    if len({x[1] for x in recipes}) < len(recipes) or len({x[0] for x in loaded}) < len(loaded):
        runctl.fail("two planted cases of one name (each gets a folder of its name)")
    # every input is good: from here on files are written
    os.makedirs(os.path.join(a.out, "models"), exist_ok=True)
    faults = []      # (name, cell, faulty model copy)
    for name, cell, text in loaded:
        copy = os.path.join(a.out, "models", name + ".v")
        with open(copy, "w") as fh:
            fh.write(text)
        faults.append((name, cell, copy))
    if a.extract:
        extract = a.extract
    else:
        _, extract = C.fresh_cells(os.path.join(a.out, "cells"), os.path.join(a.out, "extract"), etch=a.bin)
    failed = []
    damaged = []     # (name, cell, outputs that must differ, extraction)
    for r, name, cell, outs in recipes:
        try:
            damaged.append((name, cell, outs, damaged_extraction(r, cell, a.bin, os.path.join(a.out, "damaged", name))))
        except Fail as e:
            failed.append(str(e))
    stim = [(f, S.STIMULUS_FAULTS[f][0], S.STIMULUS_FAULTS[f][2]) for f in a.stimulus_fault]
    # the cells compared, and those the planted cases need the good runs of
    good = [c for c in S.CELLS if c in cells or c in {x[1] for x in faults + damaged + stim}]
    scheds = {c: S.schedule(c, a.random, a.seed) for c in good}
    scheds.update({f: S.schedule(c, a.random, a.seed, fault=f) for f, c, _ in stim})

    tasks = {}
    for k in corners:
        for c in good:
            tasks[("spice", c, k)] = (run_good, (scheds[c], k, extract, os.path.join(a.out, k, c, "ngspice")))
            tasks[("model", c, k)] = (run_model, (scheds[c], k, a.model, os.path.join(a.out, k, c, "verilog")))
        for name, c, _, ex in damaged:
            tasks[("damaged", name, k)] = (run_spice, (scheds[c], k, os.path.join(ex, c + ".spice"),
                                                       os.path.join(a.out, "damaged", name, k, "ngspice")))
        for name, c, copy in faults:
            tasks[("fault", name, k)] = (run_model, (scheds[c], k, copy, os.path.join(a.out, "models", name, k)))
        for f, c, _ in stim:
            d = os.path.join(a.out, "stimulus", f, k)
            tasks[("stim-spice", f, k)] = (run_good, (scheds[f], k, extract, os.path.join(d, "ngspice")))
            tasks[("stim-model", f, k)] = (run_model, (scheds[f], k, a.model, os.path.join(d, "verilog")))
    res = simulate(a.jobs, tasks)
    failed += [str(v) for v in res.values() if isinstance(v, Fail)]

    def got(*key):
        return res.get(key) if key in res and not isinstance(res[key], Fail) else None

    result = {"corners": corners, "random": a.random, "seed": a.seed, "model": a.model, "extract": extract,
              "cells": {}, "model_faults": {}, "damaged": {}, "stimulus_faults": {}}
    total = 0
    for c in cells:
        sc = scheds[c]
        cr = result["cells"][c] = {"coverage": sc.coverage, "windows": len(sc.windows), "outputs": sc.outputs}
        for k in corners:
            sp, md = got("spice", c, k), got("model", c, k)
            if sp is None or md is None:
                continue
            bad = compare(sc, sp, md)
            ends = [x[3] for o in sc.outputs for x in sp[o]]
            vdd = C.CORNERS[k][1]
            lows, highs = [v for v in ends if v < vdd / 2], [v for v in ends if v >= vdd / 2]
            cr[k] = {"ngspice": {o: " ".join(x[0] for x in sp[o]) for o in sc.outputs},
                     "verilog": {o: " ".join(md[o]) for o in sc.outputs}, "differ": bad,
                     "worst_low_v": max(lows, default=None), "worst_high_v": min(highs, default=None)}
            total += len(sc.windows) * len(sc.outputs)
            runctl.say(f"{c} {k}: {len(sc.windows)} windows x {len(sc.outputs)} output(s) compared, {len(bad)} differ; "
                       f"at the window ends lows <= {cr[k]['worst_low_v']:.3f} V, highs >= {cr[k]['worst_high_v']:.3f} V "
                       f"(VDD {vdd} V; {sc.coverage})")
            for line in bad:
                runctl.say_err(f"FUNCTION FAIL {c} {k} {line}")
            if bad:
                failed.append(f"{c} {k}: {len(bad)} windows differ")

    def planted(kind, name, c, pairs, must):
        """A planted case: per corner the (ngspice, model) results; `must(corner, ngspice, bad)` says
        whether that corner caught it."""
        n, caught, first = {}, True, ""
        for k in corners:
            sp, md = pairs(k)
            if sp is None or md is None:
                caught = False
                continue
            bad = compare(scheds[c] if kind != "stimulus fault" else scheds[name], sp, md)
            n[k] = {o: sum(1 for b in bad if f"): {o} ngspice" in b) for o in scheds[c].outputs}
            caught = caught and must(k, sp, bad)
            first = first or (bad and f"{k} {bad[0]}")
        runctl.say(f"{kind} {name} ({c}): " + "; ".join(f"{k} {sum(v.values())} windows differ" for k, v in n.items())
                   + f": {'caught' if caught else 'NOT CAUGHT'}" + (f"; first: {first}" if first else ""))
        if not caught:
            failed.append(f"{kind} {name} not caught at every corner: {n}")
        return {"cell": c, "differ": n, "caught": caught, "first": first}

    for name, c, copy in faults:
        result["model_faults"][name] = planted("model fault", name, c, lambda k: (got("spice", c, k), got("fault", name, k)),
                                               lambda k, sp, bad: bool(bad))
    for name, c, outs, _ in damaged:
        result["damaged"][name] = planted(
            "damaged layout", name, c, lambda k: (got("damaged", name, k), got("model", c, k)),
            lambda k, sp, bad: all(any(f"): {o} ngspice" in b for b in bad) for o in outs))
    for f, c, tok in stim:
        result["stimulus_faults"][f] = planted(
            "stimulus fault", f, c, lambda k: (got("stim-spice", f, k), got("stim-model", f, k)),
            lambda k, sp, bad: bool(bad) and any(x[0] == tok for o in sp for x in sp[o]))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["children_cpu_s"] = round(ru.ru_utime + ru.ru_stime, 1)
    result["failed"] = failed
    with open(os.path.join(a.out, "result.json"), "w") as fh:
        json.dump(result, fh, indent=1, sort_keys=True)
    for line in failed:
        runctl.say_err(f"ERROR {line}")
    runctl.say(f"function check: {len(cells)} cells x {len(corners)} corners, {total} window-outputs compared; planted: "
               f"{len(faults)} model faults, {len(damaged)} damaged layouts, {len(stim)} stimulus faults; "
               f"{'FAILED' if failed else 'OK'} (children CPU {result['children_cpu_s']} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
