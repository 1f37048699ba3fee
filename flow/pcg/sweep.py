#!/usr/bin/env python3
"""Design exploration of the four-phase generator (issue 4): driver W/L, loop gain, clamp sizes
and reference voltages. Every point goes to reports/generator-sweep.csv.

    python3 flow/pcg/sweep.py [--quick]      # ~5 min on 8 cores (--quick: a few points)

Stages (each picks its candidates from the previous one, so the sweep stays a few hundred runs):
  S1 driver grid (nMOS W x L, pMOS W = 10 x nMOS W at the same L, i.e. W/L ten times), gs clamps
     1/0.13 um (the naive point's); Eq. (1) loop gain at the driver's operating point per point
  S1q the S1 points that latched, again from a quadrature initial condition
  S2 gs clamp W x L for the 3 best drivers
  S3 ref clamp (gates biased at VREFP = VDD - dp, VREFN = dn) W x L x offset for the 3 best drivers;
     S3b unequal dp, dn for every width with the best driver; S3c the paper-literal variant (gate and
     source on the reference)
  S4 the best points of S2 and S3 again at the slow corner
"""
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-sweep.csv")
COLS = ["id", "stage", "corner", "ic", "clamp", "wn_um", "ln_um", "wp_um", "lp_um", "cw_um", "cl_um",
        "vrefp_V", "vrefn_V", "loop_gain_eq1", "f_eq2_full_MHz", "f_eq2_apx_MHz", "osc", "f_MHz",
        "eff_pct", "eff_cons_pct", "vmin_V", "vmax_V", "phase_err_deg", "order_ok", "t_start_us",
        "p_load_uW", "p_drv_uW", "p_clamp_uW", "il_pk_uA", "clamp_dc_ok", "sim_s"]
# Overshoot allowed for the ref clamp pick: the PFAL cells' PMOS source/drain-to-NWell junctions
# (NWell on VDD) and NMOS junctions to the substrate must stay well short of forward conduction.
MAX_OVERSHOOT_REF = 0.25


def drv(wn, ln):
    return {"MN1": {"w": wn, "l": ln}, "MP1": {"w": 10 * wn, "l": ln}}


def clamp(w, l, nets=None):
    d = {"MN1": {"w": w, "l": l}, "MP1": {"w": w, "l": l}}
    if nets:  # paper-literal variant: gate and source of each device on its reference
        d["MN1"]["nets"] = ["PH", "VREFN", "VREFN", "VSS"]
        d["MP1"]["nets"] = ["PH", "VREFP", "VREFP", "VDD"]
    return d


def point(stage, corner, wn, ln, cl, cw, cll, dp=0.0, dn=0.0, src=False, ic="one"):
    name = "ref_src" if src else cl
    return {"id": "%s-%s-%s-n%g/%g-c%g/%g-d%g/%g" % (stage, corner, name, wn, ln, cw, cll, dp, dn),
            "stage": stage, "corner": corner, "clamp": cl, "drv": drv(wn, ln), "ic": ic,
            "clamp_over": clamp(cw, cll, src), "dp": dp, "dn": dn, "tstop": 8e-6,
            "row": {"clamp": name, "wn_um": wn, "ln_um": ln, "wp_um": 10 * wn, "lp_um": ln,
                    "cw_um": cw, "cl_um": cll}}


def run(points, label):
    ops = {}
    for pt in points:  # Eq. (1)/(2) at the driver's operating point (fast .op runs)
        key = (pt["corner"], pt["row"]["wn_um"], pt["row"]["ln_um"])
        if key not in ops:
            op = P.drv_op(pt["corner"], pt["drv"])
            ops[key] = P.eq2(P.LIND, P.CE, P.RE, op["rds"], op["gm"])
        pt["eq"] = ops[key]
    res = P.parallel(points, P.run_ring, label)
    rows = []
    for pt, m in zip(points, res):
        vdd = P.CORNERS[pt["corner"]][1]
        r = dict(pt["row"], id=pt["id"], stage=pt["stage"], corner=pt["corner"], ic=pt["ic"],
                 vrefp_V="%.3f" % (vdd - pt["dp"]) if pt["clamp"] == "ref" else "",
                 vrefn_V="%.3f" % pt["dn"] if pt["clamp"] == "ref" else "",
                 loop_gain_eq1="%.2f" % pt["eq"][2], f_eq2_full_MHz="%.3f" % (pt["eq"][0] / 1e6),
                 f_eq2_apx_MHz="%.3f" % (pt["eq"][1] / 1e6), osc=int(bool(m.get("osc"))),
                 sim_s="%.0f" % m.get("sim_s", 0))
        if m.get("osc"):
            r.update(f_MHz="%.4f" % (m["f"] / 1e6), eff_pct="%.2f" % (100 * m["eff"]),
                     eff_cons_pct="%.2f" % (100 * m["eff_cons"]), vmin_V="%.3f" % m["vmin"],
                     vmax_V="%.3f" % m["vmax"], phase_err_deg="%.2f" % m["phase_err"],
                     order_ok=int(m["order_ok"]), t_start_us="%.3f" % (m["t_start"] * 1e6),
                     p_load_uW="%.3f" % (m["p_load"] * 1e6), p_drv_uW="%.3f" % (m["p_drv"] * 1e6),
                     p_clamp_uW="%.3f" % (m["p_clamp"] * 1e6), il_pk_uA="%.1f" % (m["il_pk"] * 1e6))
        r["_m"], r["_pt"] = m, pt
        rows.append(r)
    return rows


def good(r):
    return r["_m"].get("osc") and r["_m"].get("order_ok")


def best(rows, n, key=lambda r: r["_m"]["eff"], ok=good):
    return sorted([r for r in rows if ok(r)], key=key, reverse=True)[:n]


def overshoot(r):
    m = r["_m"]
    return max(m["vmax"] - m["vdd"], -m["vmin"])


DC = {}


def dc_ok(r):
    """The clamp of this point meets its DC limits (pcglib.clamp_dc) at typ and slow."""
    pt = r["_pt"]
    key = (pt["clamp"], repr(pt["clamp_over"]), pt["dp"], pt["dn"])
    if key not in DC:
        DC[key] = all(c[3] for corner in P.CORNERS for c in
                      P.clamp_dc(pt["clamp"], corner, pt["clamp_over"], pt["dp"], pt["dn"])[0])
    return DC[key]


def add_dc(rows):
    """clamp_dc_ok column for every row (DC runs are short; 8 at a time)."""
    with ThreadPoolExecutor(os.cpu_count() or 8) as ex:
        for r, ok in zip(rows, ex.map(dc_ok, rows)):
            r["clamp_dc_ok"] = int(ok)


def pick(rows, ok=good):
    """The sizing choice: the clamp must meet its DC limits at both corners; efficiencies within
    0.1 %-point of the best are a tie (the sweep's resolution); among them the smallest overshoot
    beyond the rails wins."""
    rows = [r for r in rows if ok(r) and dc_ok(r)]
    b = best(rows, 1, ok=ok)
    if not b:
        return None
    tie = [r for r in rows if ok(r) and r["_m"]["eff"] >= b[0]["_m"]["eff"] - 0.001]
    return min(tie, key=overshoot)


def main():
    quick = "--quick" in sys.argv
    t0 = time.time()
    gs0 = (1.0, 0.13)  # S1 uses the naive point's gs clamps, so the stage does not depend on the CDL
    wns = (0.3, 1.0) if quick else (0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
    lns = (0.13, 1.0) if quick else (0.13, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5)
    rows = run([point("S1", "typ", wn, ln, "gs", gs0[0], gs0[1]) for wn in wns for ln in lns], "S1")
    # points that latched from the one-node IC: do they oscillate at all (quadrature start)?
    rows += run([dict(r["_pt"], id=r["id"].replace("S1-", "S1q-"), stage="S1q", ic="quad")
                 for r in rows if not r["_m"].get("osc")], "S1q")
    top = [(r["wn_um"], r["ln_um"]) for r in best([r for r in rows if r["stage"] == "S1"], 1 if quick else 3)]
    if not top:
        raise SystemExit("no driver point oscillates; see the CSV")
    cws = (1, 4) if quick else (0.5, 1, 2, 4, 8, 16)
    cls = (0.13,) if quick else (0.13, 0.3, 1.0)
    s2 = run([point("S2", "typ", wn, ln, "gs", cw, cl) for wn, ln in top for cw in cws for cl in cls], "S2")
    offs = (0.2,) if quick else (0.1, 0.15, 0.2, 0.25, 0.3)
    rcw = (4,) if quick else (2, 4, 8, 16, 32)
    rcl = (0.13,) if quick else (0.13, 0.3)
    s3 = run([point("S3", "typ", wn, ln, "ref", cw, cl, d, d) for wn, ln in top for cw in rcw
              for cl in rcl for d in offs], "S3")
    ok_ref = lambda r: good(r) and overshoot(r) <= MAX_OVERSHOOT_REF
    b3 = pick(s3, ok=ok_ref) or pick(s3) or best(s3, 1)[0]
    wn, ln, cw, cl = b3["wn_um"], b3["ln_um"], b3["cw_um"], b3["cl_um"]
    # S3b: unequal offsets (the nMOS and pMOS leak differently) for every width at L = 0.13 um;
    # S3c: the paper-literal variant at the S3 choice
    pairs = [(a, b) for a in (0.15, 0.2, 0.25, 0.3) for b in (0.15, 0.2, 0.25, 0.3) if a != b]
    s3 += run([point("S3b", "typ", wn, ln, "ref", w, 0.13, a, b) for w in rcw
               for a, b in (pairs[:2] if quick else pairs)]
              + [point("S3c", "typ", wn, ln, "ref", cw, cl, d, d, src=True) for d in (0.0, 0.1, 0.2, 0.3)],
              "S3b")
    refs = [r for r in s3 if r["clamp"] == "ref"]
    cand = []
    for r in best(s2, 3) + [pick(s2)] + best(refs, 3, ok=ok_ref) + [pick(refs, ok=ok_ref)]:
        if r is not None and r not in cand:
            cand.append(r)
    s4 = run([dict(r["_pt"], id=r["id"].replace("-typ-", "-slow-").replace("S2", "S4").replace("S3b", "S4")
                   .replace("S3", "S4"), stage="S4", corner="slow") for r in cand], "S4")
    allrows = rows + s2 + s3 + s4
    add_dc(allrows)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    tmp = OUT + ".tmp"
    with open(tmp, "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(allrows)
    os.replace(tmp, OUT)
    print("wrote %s: %d points in %.0f s" % (OUT, len(allrows), time.time() - t0))
    for lab, rr in (("gs", best(s2, 3)), ("ref (overshoot <= %.2f V)" % MAX_OVERSHOOT_REF,
                                         best(refs, 3, ok=ok_ref))):
        for r in rr:
            print("best %s: %s  %s" % (lab, r["id"], r["_m"]["summary"]))
    for lab, r in (("gs", pick(s2)), ("ref", pick(refs, ok=ok_ref))):
        if r is None:
            print("PICK %s: no point meets the rule" % lab)
            continue
        print("PICK %s: %s  %s (overshoot %.3f V)" % (lab, r["id"], r["_m"]["summary"], overshoot(r)))
    for r in s4:
        print("slow: %s  %s" % (r["id"], r["_m"]["summary"]))


if __name__ == "__main__":
    main()
