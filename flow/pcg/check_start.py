#!/usr/bin/env python3
"""Start-up and swing checks of every shipped generator (issue 13 items 3 and 4).

    python3 flow/pcg/check_start.py [--fault noaid|gsclamp] [--netlist cdl|extracted]
                                    [--cells pcg_drv,pcg_drv_hv,pcg_x2_hv,pcg_q4_hv]
                                    [--corners typ,slow,fast] [--fault-file RECIPE.toml] [--json FILE]

Shipped generators: four drivers (pcg_drv, or pcg_drv_hv) with four pcg_clamp_ref at their
references (VDD - 0.20 V, 0.15 V; here ideal dividers of the ramping supply) and one pcg_start on
PC0; four ideal 1 mH inductors, Re = 2 MOhm and Ce = 500 fF per phase (the paper's load). And the
two-phase pcg_x2_hv with pcg_start on PA, one 2.2 mH inductor with its ESR at Q_L = 40 and 0.5 pF of
pad on PA and PB (flow/pcg/sweep_lc.py's bench, 6 us); its phases are in order when PB is 180 +- 45
degrees from PA.
Bench: VDD ramps 0 -> VDD in 1 us (no .ic, no uic), 5 us in all, at typ, slow and fast.
Checks per generator and corner (exit 1 if any fails):
  starts    the ring oscillates (every phase swings more than VDD/2 over the last 10 periods); a
            ring that latched fails here
  order     every rising edge of PC(k+1) follows the one of PC(k) by 90 +- 45 degrees, over every
            period from the start-up time on (not only the steady state)
  swing     every phase within -0.3 V .. VDD + 0.3 V over the whole run after the ramp (start-up
            included) and in the steady state
And the four-phase pcg_q4_hv (cdl/pcg_q4_hv.cdl: two tanks PC0-PC2 and PC1-PC3 locked in quadrature
through its gate networks) with pcg_start on PC0, two 2.2 mH inductors with their ESR at Q_L = 40, 0.5 pF
of pad on every line, the paper's load on each phase, 15 us: its order check wants PC(k+1) 90 +- 45
degrees after PC(k) for every k in every period of the last 5 us (the two tanks must have locked by
10 us; the lock time, from which PC1 follows PC0 by 90 +- 45 degrees for good, is printed).
--netlist extracted runs every cell (generator core, pcg_start, the rings' drivers and clamps) as Magic
extracts it (flow/extract: build/extract, or $PCG_EXTRACT_DIR); --cells picks the generators to run
(by their core: pcg_drv and pcg_drv_hv are the two rings).
Planted faults (must fail): noaid removes pcg_start (the ring latches, the symmetric X2 pair stays at
its DC point in the simulation: starts fails); gsclamp puts pcg_clamp_gs in place of pcg_clamp_ref in
the rings (overshoot about 0.4 V at typ: swing fails); --fault-file RECIPE.toml rewires the CDL of a
cell as the recipe says (tests/cases/generator/*.toml, e.g. pcg_q4_hv's lead capacitors on the lagging
neighbour: the tanks lock the wrong way round and the order check fails); with --netlist extracted the
same recipe rewires the extracted netlist (each CDL device found there by its model and its port nets,
pcglib.extracted_fault).
Bad input (unknown corner or cell, unreadable recipe, a device the recipe names found other than once,
a missing extracted netlist): one line on stderr, exit 2.
"""
import argparse
import json
import os
import shutil
import sys
import tempfile
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402
import sweep_lc as LC  # noqa: E402

RAMP, TSTOP, TSTEP, SWING = 1e-6, 5e-6, 1e-9, 0.3
TSTOP_X2 = 6e-6
TSTOP_Q4, ORDER_Q4 = 15e-6, 5e-6  # pcg_q4_hv: run length, and the last stretch in which every period is checked


def point(drv, corner, fault=None, netlist="cdl"):
    gs = fault == "gsclamp"
    return {"id": "%s/%s" % (drv, corner), "drv_cell": drv, "corner": corner, "netlist": netlist,
            "clamp": "gs" if gs else "ref", "dp": 0.0 if gs else P.REF_DP, "dn": 0.0 if gs else P.REF_DN,
            "ramp": RAMP, "tstop": TSTOP, "tstep": TSTEP, "aid": None if fault == "noaid" else {"kind": "cell", "netlist": netlist}}


def x2_point(corner, fault=None, netlist="cdl"):
    p = LC.point("check", "X2", corner, "cell", 0.41, 0.59, 2.2e-3, 40, netlist=netlist)
    p.update(id="pcg_x2_hv/%s" % corner, tstop=TSTOP_X2, aid=fault != "noaid", drv_cell="pcg_x2_hv")
    return p


def q4_point(corner, fault=None, cell_path=None, netlist="cdl"):
    p = LC.point("check", "QRC", corner, "cell", 0.30, 0.45, 2.2e-3, 40, lg=0.90, netlist=netlist)
    p.update(id="pcg_q4_hv/%s" % corner, tstop=TSTOP_Q4, aid=fault != "noaid", drv_cell="pcg_q4_hv", cell_path=cell_path)
    return p


GENERATORS = ("pcg_drv", "pcg_drv_hv", "pcg_x2_hv", "pcg_q4_hv")


def needs(gen, fault):
    """The cells a generator's bench instantiates (their extracted netlists must exist)."""
    aid = [] if fault == "noaid" else ["pcg_start"]
    if gen in P.DRIVERS:
        return [gen, "pcg_clamp_gs" if fault == "gsclamp" else "pcg_clamp_ref"] + aid
    return [gen] + aid


def bad(msg):
    """Bad input: one line on stderr, exit 2."""
    print("check_start.py: %s" % msg, file=sys.stderr)
    sys.exit(2)


def run_q4(p):
    m = LC.run(p)
    if m.get("osc"):
        per = 1 / m["f"]
        # PC(k+1) after PC(k), every k, in every period of the last ORDER_Q4 seconds
        h = [lg for tr, k, lg in m["hist_all"] if p["tstop"] - ORDER_Q4 <= tr <= p["tstop"] - per]
        m["lags_all"] = (min(h), max(h), len(h)) if h else None
        m["order_want"] = 90
    return m


def run_x2(p):
    m = LC.run(p)
    if m.get("osc"):
        m["lags_all"] = tuple(m["lag"]) + (0,)
        m["order_want"] = 180
    return m


def run(pt):
    if pt.get("family") == "X2":
        return run_x2(pt)
    if pt.get("family") == "QRC":
        return run_q4(pt)
    d = tempfile.mkdtemp(prefix="pcg_start_")
    try:
        m = P.run_ring(pt, keep=d)
        t, ph = m.pop("wave")
    finally:
        shutil.rmtree(d, ignore_errors=True)
    vdd = m["vdd"]
    # lags over every period after the start-up time
    if m.get("osc"):
        rise = [P.crossings(t, v, vdd / 2, True) for v in ph]
        per = 1 / m["f"]
        lags = []
        for k in range(4):
            for tr in (x for x in rise[k] if m["t_start"] <= x <= t[-1] - per):
                nxt = [x for x in rise[(k + 1) % 4] if x > tr]
                if nxt:
                    lags.append((nxt[0] - tr) / per * 360)
        m["lags_all"] = (min(lags), max(lags), len(lags)) if lags else None
    # swing after the ramp (start-up included)
    i0 = next(i for i, x in enumerate(t) if x >= RAMP)
    m["vmin_ramp"] = min(min(v[i0:]) for v in ph)
    m["vmax_ramp"] = max(max(v[i0:]) for v in ph)
    return m


def main():
    a = argparse.ArgumentParser(description="start-up and swing checks of the shipped generators")
    a.add_argument("--fault", choices=["noaid", "gsclamp"])
    a.add_argument("--netlist", choices=["cdl", "extracted"], default="cdl")
    a.add_argument("--corners", default="typ,slow,fast")
    a.add_argument("--cells", default=",".join(GENERATORS),
                   help="the generators to run, by their core (default: all of %s)" % ", ".join(GENERATORS))
    a.add_argument("--fault-file", help="a planted fault: TOML recipe that rewires a cell's CDL")
    a.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time (default 3: the machine is shared)")
    a.add_argument("--json")
    o = a.parse_args()
    corners = o.corners.split(",")
    for c in corners:
        if c not in P.ALL_CORNERS:
            bad("unknown corner %r (known: %s)" % (c, ", ".join(P.ALL_CORNERS)))
    gens = [g for g in o.cells.split(",") if g]
    for g in gens:
        if g not in GENERATORS:
            bad("unknown generator %r (known: %s)" % (g, ", ".join(GENERATORS)))
    if not gens:
        bad("--cells names no generator")
    t0 = time.time()
    tmp = None
    if o.fault_file:  # only the cell the recipe names is simulated
        try:
            cell = P.read_recipe(o.fault_file)["cell"]
        except SystemExit as e:
            bad(e.code)
        if cell != "pcg_q4_hv":
            bad("a fault recipe for %s is not supported here" % cell)
        gens = [cell]
    elif o.fault == "gsclamp":  # the gs clamps are a ring part
        gens = [g for g in gens if g in P.DRIVERS]
    if o.netlist == "extracted":
        miss = sorted({c for g in gens for c in needs(g, o.fault) if not os.path.isfile(P.extracted_path(c))})
        if miss:
            bad("no extracted netlist of %s in %s (run make extract, or set PCG_EXTRACT_DIR)" % (
                ", ".join(miss), P.EXTRACT_DIR))
    if o.fault_file:
        try:
            cell, tmp = (P.extracted_fault if o.netlist == "extracted" else P.cdl_fault)(o.fault_file)
        except SystemExit as e:
            bad(e.code)
        pts = [q4_point(c, None, tmp, o.netlist) for c in corners]
    else:
        pts = [point(d, c, o.fault, o.netlist) for d in P.DRIVERS if d in gens for c in corners]
        if "pcg_x2_hv" in gens:
            pts += [x2_point(c, o.fault, o.netlist) for c in corners]
        if "pcg_q4_hv" in gens:
            pts += [q4_point(c, o.fault, None, o.netlist) for c in corners]
    if not pts:
        bad("nothing to run (--fault gsclamp runs only the rings pcg_drv, pcg_drv_hv)")
    res = []
    out = {}
    results = P.parallel(pts, run, "start", workers=o.jobs)
    if tmp:
        os.unlink(tmp)
    for pt, m in zip(pts, results):
        tag = "%s %s" % (pt["corner"], pt["drv_cell"])
        if "error" in m:
            res.append((tag + " simulates", m["error"], "no error", False))
            continue
        vdd = m["vdd"]
        out[pt["id"]] = {k: m.get(k) for k in ("osc", "f", "t_start", "vmin", "vmax", "vmin_ramp", "vmax_ramp",
                                               "phase_err", "lags_all", "eff", "t_lock", "lag_end")}
        ok = bool(m["osc"])
        res.append((tag + " starts from the 1 us ramp (no latch)",
                     "running, %.2f us" % (m["t_start"] * 1e6) if ok else "latched or at its DC point (no oscillation)",
                     "oscillates", ok))
        if not ok:
            res.append((tag + " phase order PC0..PC3", "n/a", "90 +- 45 deg", False))
            res.append((tag + " swing", "n/a", "-0.30..VDD+0.30 V", False))
            continue
        la = m.get("lags_all")
        want = m.get("order_want", 90)
        what = {"pcg_q4_hv": " phase order PC0..PC3, every period of the last %.0f us (locked at %s)" % (
            ORDER_Q4 * 1e6, "%.2f us" % (m["t_lock"] * 1e6) if m.get("t_lock") is not None else "never")}.get(
            pt["drv_cell"], " phase order PC0..PC3, every period after start-up" if want == 90 else
            " PB 180 deg from PA, steady state")
        res.append((tag + what,
                    "%.1f..%.1f deg" % la[:2] if la else "no edges", "%d +- 45 deg" % want,
                    bool(la) and want - 45 < la[0] and la[1] < want + 45))
        lo, hi = -SWING, vdd + SWING
        res.append((tag + " swing after the ramp (start-up included)",
                    "%.3f..%.3f V" % (m["vmin_ramp"], m["vmax_ramp"]), "%.2f..%.2f V" % (lo, hi),
                    lo <= m["vmin_ramp"] and m["vmax_ramp"] <= hi))
        res.append((tag + " swing, steady state", "%.3f..%.3f V" % (m["vmin"], m["vmax"]),
                    "%.2f..%.2f V" % (lo, hi), lo <= m["vmin"] and m["vmax"] <= hi))
    w = max(len(r[0]) for r in res)
    for name, val, lim, ok in res:
        print("%s  %-*s  %-28s %s" % ("PASS" if ok else "FAIL", w, name, val, lim))
    nfail = sum(not r[3] for r in res)
    fault = o.fault or (os.path.basename(o.fault_file) if o.fault_file else None)
    print("%d checks, %d failed%s, %s netlists, %.0f s" % (len(res), nfail, " (planted fault: %s)" % fault
                                                           if fault else "", o.netlist, time.time() - t0))
    if o.json:
        with open(o.json + ".tmp", "w") as f:
            json.dump(out, f, indent=1)
        os.replace(o.json + ".tmp", o.json)
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
