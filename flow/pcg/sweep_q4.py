#!/usr/bin/env python3
"""Four-phase LC generators whose drive follows the load, from the one VDD (issue 13 item 2).
-> reports/generator-q4-sweep.csv

    python3 flow/pcg/sweep_q4.py [--stages S0,S1,...] [--jobs 3]     # ~40 min with 3 ngspice at a time

The bench is flow/pcg/sweep_lc.py's (deck/run there): real parts (the inductors' ESR 2 pi f0 L / Q_L at
Q_L = 40 and 200, E6 values 1, 2.2 and 4.7 mH, self-resonance not modelled; 0.5 pF of pad on every line),
every supply and bias from VDD, pcg_start on PC0, a 1 us supply ramp (no .ic, no uic), 20 us; efficiency
(the paper's, line 70: energy in the four Re over energy from VDD) over the last 10 periods; the order
check wants PC(k+1) 90 +- 45 degrees after PC(k) for every k over those periods. Two tanks, PC0-PC2 and
PC1-PC3, each a differential LC tank like pcg_x2_hv's; the families differ in how the tanks are locked in
quadrature:
  Q4   four coupling inverters (k x the pair's width, channel kl): Q4 of sweep_lc (k 0.25/0.5 at the
       pair's 0.45 um) and weak ones (long channels); ksign picks which neighbour drives a line.
  QRC  no coupling current: each line's inverter takes its input from gate node g(k), fed by a resistor
       from the opposite line (the cross-coupled drive) and a small capacitor from PC(k+3) (a 90 degree
       lead through the resistor); kit rhigh and cap_cmim, or ideal parts ("passives" column);
       dev "cell" = the drawn core cdl/pcg_q4_hv.cdl; both carry copies of pcg_start's output devices
       (held off) on PC1..PC3, so that pcg_start on PC0 does not detune one tank against the other.
  QT   the two pairs share their source nodes (tail coupling, 2f), rs to each rail; two pcg_start.
  QS   series coupling: every pull-up and pull-down a stack gated by the opposite and the next line.
  QM   master tank (X2 pair) and slave tank (a weaker pair, bs x) joined by capacitors PC0-PC3, PC2-PC1.
Stages: S0 the families at typ (paper's load, 2.2 mH, Q_L 40); S1 QRC sizes and passives at typ; S2 QRC
robustness: tank B's inductor 1-2 % off tank A's, and the reverse rotation as an initial condition
(".ic", a robustness test, not a start); S3 pcg_q4_hv (its CDL) at typ/slow/fast x L x Q_L; S4 the chain
load (Ce 350 fF, Re 2.5 MOhm per phase, 1 mH: about 7.6 MHz) at typ/slow/fast x Q_L; S5 convergence:
two S3/S4 points with reltol and the maximum step halved (reltol 1e-3 -> 5e-4, step 1 ns -> 0.5 ns);
S6 candidate (a), parallel tanks: every line its own 1 mH inductor to one mid node (20 pF) whose DC
settles at the lines' mean, the same QRC gates and inverters; S7 pcg_q4_hv on the chain load with the
chain's unequal phases (per-line Ce in the extracted 32-stage chain's proportions, reports/chain.md);
S8 the S3 point at 2.2 mH / Q_L 40 over 40 us (how far the quadrature settles); S9 lock range against
cost: QRC with CQ 40 fF and weak Q4 (kl 5, 10 um) with tank B's inductor 2 and 5 % off; S10 QRC with
cdl/pcg_q4_hv.cdl without its copies of pcg_start's output devices on PC1..PC3 (40 us; S8's twin; the
schematic QRC points S0, S1, S2, S6, S9 draw each inverter device as one gate of L 0.90 um, the cell as two
series fingers of 0.45 um); S11 pcg_q4_hv
as drawn: its Magic extraction (flow/extract; build/extract or $PCG_EXTRACT_DIR, pcg_start extracted too)
at the S3 points typ/slow/fast 2.2 mH Q_L 40 and the S4 point typ 1 mH Q_L 40 on the chain load, and the
typ 2.2 mH point with reltol and step halved (its convergence); the CDL's figures of the same points are
S3, S4 and S5. S11 needs the extracted netlists (make extract): without them the sweep stops (exit 2)
before it runs anything.
"""
import argparse
import csv
import os
import re
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402
import sweep_lc as LC  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-q4-sweep.csv")
COLS = ["id", "stage", "family", "corner", "dev", "netlist", "wn_um", "wp_um", "l_um", "fingers", "coupling", "passives", "tank", "L_mH", "LB_over_LA",
        "Q_L", "esr_ohm", "load", "re_MOhm", "ce_fF", "cpad_pF", "start", "reltol", "tmax_ns", "f0_MHz", "osc", "f_MHz",
        "eff_pct", "vmin_V", "vmax_V", "swing_ok", "order_ok", "lag_deg", "lag_end_deg", "t_lock_us", "t_start_us",
        "p_load_uW", "p_sup_uW", "p_esr_uW", "p_active_uW", "e_startup_pJ", "sim_s"]
TSTOP = 20e-6
CHAIN = {"re": 2.5e6, "ce": 350e-15}  # the chain's per-phase load (reports/chain.md, issue 13)
CELL = (0.30, 0.45, 0.90)  # pcg_q4_hv's inverters (cdl/pcg_q4_hv.cdl)


def pt(stage, family, corner="typ", dev="hv", wn=0.30, wp=0.45, lg=0.90, L=2.2e-3, QL=40, load="paper", **kw):
    p = LC.point(stage, family, corner, dev, wn, wp, L, QL, k=kw.get("k", 0.0), lg=lg)
    p.update(kw)
    p.update(tstop=kw.get("tstop", TSTOP), load=load)
    if load == "chain":
        p.update(CHAIN)
    cpl = coupling(p)
    p["coupling"] = cpl
    name = ("pcg_q4_hv" + ("-extracted" if p.get("netlist") == "extracted" else "")) if dev == "cell" else dev
    extra = "".join("-%s" % x for x in (
        cpl.replace(" ", ""), p.get("passives", "") if family == "QRC" and dev != "cell" else "",
        "lb%g" % p["lbf"] if p.get("lbf", 1.0) != 1.0 else "", "reverse" if p.get("ic") else "",
        "aid-%s" % p["aid"] if isinstance(p.get("aid"), str) else "", "chain" if load == "chain" else "",
        "half" if p.get("reltol") else "", "midtank" if p.get("tank") == "mid" else "",
        "unequal" if p.get("ce_list") else "", "40us" if p["tstop"] > 30e-6 and not p.get("ic") else "",
        "nocopies" if p.get("dummies") is False else "") if x)
    p["id"] = "%s-%s-%s-%s-n%g-p%g-l%g-L%gmH-Q%d%s" % (stage, family, corner, name, wn, wp, lg, L * 1e3, QL, extra)
    return p


def coupling(p):
    f = p["family"]
    if f == "Q4":
        return "k%g kl%g ksign%+d" % (p["k"], p.get("kl") or p["l"], p.get("ksign", 1))
    if f == "QRC":
        return "cell RB 150k CQ 10f" if p["dev"] == "cell" else "RB %gk CQ %gf" % (p["rb"] / 1e3, p["cq"] * 1e15)
    if f == "QT":
        return "rs %gk" % (p["rs"] / 1e3)
    if f == "QS":
        return "series"
    if f == "QM":
        return "bs %g cc %gf" % (p["bs"], p["cc"] * 1e15)
    return ""


def stages():
    S = {}
    S["S0"] = ([pt("S0", "Q4", wn=0.82, wp=1.18, lg=0.45, k=0.5)] +
               [pt("S0", "Q4", k=1.0, kl=kl, ksign=-1) for kl in (2.0, 5.0, 10.0, 20.0)] +
               [pt("S0", "Q4", k=1.0, kl=20.0, ksign=1)] +
               [pt("S0", "QT", wn=0.41, wp=0.59, rs=rs, aid="both") for rs in (1.0, 30e3)] +
               [pt("S0", "QS", wn=0.82, wp=1.18, lg=0.45)] +
               [pt("S0", "QM", wn=0.41, wp=0.59, bs=bs, cc=cc) for bs, cc in ((0.5, 20e-15), (1.0, 20e-15), (0.25, 40e-15))] +
               [pt("S0", "QRC", rb=300e3, cq=5e-15, passives="ideal"), pt("S0", "QRC", rb=300e3, cq=5e-15, passives="kit")])
    S["S1"] = [pt("S1", "QRC", wn=wn, wp=wp, lg=lg, rb=rb, cq=cq, passives="kit")
               for wn, wp, lg in ((0.30, 0.45, 0.90), (0.41, 0.59, 0.90), (0.30, 0.45, 1.35))
               for rb, cq in ((150e3, 6e-15), (150e3, 10e-15), (150e3, 20e-15), (75e3, 20e-15), (300e3, 10e-15))]
    S["S1"] += [pt("S1", "QRC", corner="slow", wn=0.30, wp=0.45, lg=1.35, rb=150e3, cq=10e-15, passives="kit")]
    S["S2"] = ([pt("S2", "QRC", dev="cell", lbf=lb) for lb in (0.98, 0.99, 1.01, 1.02)] +
               [pt("S2", "QRC", rb=150e3, cq=20e-15, passives="kit", lbf=lb) for lb in (0.98, 1.02)] +
               [pt("S2", "QRC", dev="cell", ic="reverse", tstop=40e-6, aid=False),
                pt("S2", "Q4", k=1.0, kl=20.0, ksign=-1, ic="reverse", tstop=40e-6, aid=False)])
    S["S3"] = [pt("S3", "QRC", corner=c, dev="cell", L=L, QL=Q)
               for c in ("typ", "slow", "fast") for L in (1e-3, 2.2e-3, 4.7e-3) for Q in (40, 200)]
    S["S4"] = [pt("S4", "QRC", corner=c, dev="cell", L=1e-3, QL=Q, load="chain")
               for c in ("typ", "slow", "fast") for Q in (40, 200)]
    S["S5"] = [pt("S5", "QRC", dev="cell", L=2.2e-3, QL=40, reltol=5e-4, tmax=0.5e-9),
               pt("S5", "QRC", dev="cell", L=1e-3, QL=40, load="chain", reltol=5e-4, tmax=0.5e-9)]
    # (a) parallel tanks: every line its own 1 mH (E6) to a shared mid node of 20 pF, QRC gates
    # the chain's phases are not equal (reports/chain.md, 32 stages extracted: 182.7/171.2/184.2/203.4 fF);
    # the same proportions around the chain load's 350 fF detune tank B against tank A
    S["S7"] = [pt("S7", "QRC", corner=c, dev="cell", L=1e-3, QL=40, load="chain",
                  ce_list=[x * 350 / 185.375 * 1e-15 for x in (182.7, 171.2, 184.2, 203.4)]) for c in ("typ", "slow", "fast")]
    # how the quadrature settles: the S3 point at 2.2 mH / Q_L 40, 40 us instead of 20
    S["S8"] = [pt("S8", "QRC", corner=c, dev="cell", tstop=40e-6) for c in ("typ", "slow", "fast")]
    # lock range against cost: the stronger locks of both kinds with tank B 2 and 5 % off
    S["S9"] = ([pt("S9", "QRC", rb=150e3, cq=40e-15, passives="kit", lbf=lb) for lb in (1.0, 1.02, 1.05)] +
               [pt("S9", "Q4", k=1.0, kl=kl, ksign=-1, lbf=1.02) for kl in (5.0, 10.0)])
    # the same generator without the copies of pcg_start's output devices on PC1..PC3 (schematic QRC with
    # pcg_q4_hv's sizes): what the few fF pcg_start adds to PC0 alone does to the quadrature
    # (cdl/pcg_q4_hv.cdl without its MDHk/MDKk: S8's twin)
    S["S10"] = [pt("S10", "QRC", corner=c, dev="cell", dummies=False, tstop=40e-6) for c in ("typ", "slow", "fast")]
    S["S6"] = [pt("S6", "QRC", rb=150e3, cq=10e-15, passives="kit", tank="mid", L=1e-3, QL=Q) for Q in (40, 200)]
    # pcg_q4_hv as drawn (its Magic extraction), beside the CDL's S3 / S4 / S5 points
    S["S11"] = ([pt("S11", "QRC", corner=c, dev="cell", netlist="extracted") for c in ("typ", "slow", "fast")] +
                [pt("S11", "QRC", dev="cell", L=1e-3, QL=40, load="chain", netlist="extracted"),
                 pt("S11", "QRC", dev="cell", reltol=5e-4, tmax=0.5e-9, netlist="extracted")])
    return S


EXTRACTED_CELLS = ("pcg_q4_hv", "pcg_start")  # what the extracted points instantiate


def row(p, m):
    r = {"id": p["id"], "stage": p["stage"], "family": p["family"], "corner": p["corner"], "dev": p["dev"],
         "netlist": p.get("netlist", "cdl") if p["dev"] == "cell" else "",
         "wn_um": p["wn"], "wp_um": p["wp"], "l_um": p["l"], "fingers": 2 if p["dev"] == "cell" else 1,
         "coupling": p["coupling"],
         "passives": p.get("passives", "kit") if p["family"] == "QRC" else "",
         "tank": "mid" if p.get("tank") == "mid" else "diff",
         "L_mH": "%g" % (p["L"] * 1e3), "LB_over_LA": "%g" % p.get("lbf", 1.0), "Q_L": p["Q_L"], "load": p["load"],
         "re_MOhm": "%g" % (p.get("re", P.RE) / 1e6),
         "ce_fF": "/".join("%.0f" % (x * 1e15) for x in p["ce_list"]) if p.get("ce_list") else "%g" % (p.get("ce", P.CE) * 1e15),
         "cpad_pF": LC.CPAD * 1e12,
         "start": ("reverse rotation .ic (robustness)" if p.get("ic") else
                   {True: "pcg_start on PC0", "both": "pcg_start on PC0 and PC1"}.get(p.get("aid", True), str(p.get("aid")))),
         "reltol": p.get("reltol") or 1e-3, "tmax_ns": (p.get("tmax") or 1e-9) * 1e9,
         "osc": 0, "sim_s": "%.0f" % m.get("sim_s", 0)}
    if "error" in m:
        return r
    r.update(esr_ohm="%.0f" % m["esr"], f0_MHz="%.3f" % (m["f0"] / 1e6), osc=int(m["osc"]))
    if m["osc"]:
        vdd = m["vdd"]
        r.update(f_MHz="%.3f" % (m["f"] / 1e6), eff_pct="%.2f" % (100 * m["eff"]), vmin_V="%.3f" % m["vmin"],
                 vmax_V="%.3f" % m["vmax"], order_ok=int(m["order_ok"]), lag_deg="%.1f..%.1f" % m["lag"],
                 lag_end_deg="%.1f" % m["lag_end"] if m["lag_end"] is not None else "",
                 t_lock_us="%.2f" % (m["t_lock"] * 1e6) if m["t_lock"] is not None else "",
                 t_start_us="%.2f" % (m["t_start"] * 1e6), p_load_uW="%.3f" % (m["p_load"] * 1e6),
                 p_sup_uW="%.3f" % (m["p_sup"] * 1e6), p_esr_uW="%.3f" % (m["p_esr"] * 1e6),
                 p_active_uW="%.3f" % ((m["p_sup"] - m["p_load"] - m["p_esr"]) * 1e6),
                 e_startup_pJ="%.2f" % (m["e_startup"] * 1e12) if not p.get("ic") else "",
                 swing_ok=int(m["vmin"] >= -0.3 and m["vmax"] <= vdd + 0.3))
    return r


def main():
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("--stages", default="S0,S1,S2,S3,S4,S5,S6,S7,S8,S9,S10,S11")
    a.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time (the machine is shared)")
    a.add_argument("--match", help="rerun only the points of those stages whose id matches this regular expression")
    o = a.parse_args()
    t0 = time.time()
    S = stages()
    want = o.stages.split(",")
    for s in want:
        if s not in S:
            print("sweep_q4.py: unknown stage %r (known: %s)" % (s, ", ".join(sorted(S, key=lambda x: int(x[1:])))),
                  file=sys.stderr)
            sys.exit(2)
    pts = [p for s in want for p in S[s] if not o.match or re.search(o.match, p["id"])]
    miss = [c for c in EXTRACTED_CELLS if any(p.get("netlist") == "extracted" for p in pts)
            and not os.path.isfile(P.extracted_path(c))]
    if miss:
        print("sweep_q4.py: no extracted netlist of %s in %s (make extract, or set PCG_EXTRACT_DIR; or leave S11 out "
              "with --stages)" % (", ".join(miss), P.EXTRACT_DIR), file=sys.stderr)
        sys.exit(2)
    rerun = {p["id"] for p in pts}
    known = {p["id"] for s in S.values() for p in s}
    old = {}
    if os.path.isfile(OUT):  # points not rerun are kept; rows of points no stage holds any more are dropped
        prev = list(csv.DictReader(open(OUT)))
        old = {r["id"]: dict(r, tank=r.get("tank") or "diff",
                             netlist=r.get("netlist") or ("cdl" if r["dev"] == "cell" else ""),
                             fingers=r.get("fingers") or ("2" if r["dev"] == "cell" else "1"))
               for r in prev if r["id"] not in rerun and r["id"] in known}
        gone = [r["id"] for r in prev if r["id"] not in known]
        if gone:
            print("dropped %d rows of points no stage holds: %s" % (len(gone), ", ".join(gone)))
    res = P.parallel(pts, LC.run, "q4", workers=o.jobs)
    rows = list(old.values()) + [row(p, m) for p, m in zip(pts, res)]
    pos = {p["id"]: i for i, p in enumerate(p for s in S.values() for p in s)}
    rows.sort(key=lambda r: (int(r["stage"][1:]), pos.get(r["id"], 1 << 30)))  # stage number, then the stage's own order
    with open(OUT + ".tmp", "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    os.replace(OUT + ".tmp", OUT)
    print("wrote %s: %d points (%d run now) in %.0f s" % (OUT, len(rows), len(pts), time.time() - t0))


if __name__ == "__main__":
    main()
