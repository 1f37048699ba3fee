#!/usr/bin/env python3
"""Sizing sweep of pcg_drv_hv, the high-VT driver (issue 13 item 1): sg13_hv devices at 1.2 V,
the paper's high-VT lever (../shared/refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt
lines 74-76, 93). Every point goes to reports/generator-hv-sweep.csv.

    python3 flow/pcg/sweep_hv.py [--quick]      # ~4 min on 8 cores when the machine is idle

The drawn cell's frame fixes the finger widths (src/cells/cmos.rs, thick-oxide frame: the
ThickGateOx rules keep the devices 0.77 um above the VSS rail and 0.77 um below the VDD rail, the
NWell 0.62 um from both; what is left is 0.41 um of nMOS and 0.59 um of pMOS per finger) and the
gate length (0.45 um, the sg13_hv nMOS minimum, Gat.a3; one poly line through both rows, so the
pMOS has it too: 0.40 um would be its own minimum, Gat.a4). So the sweep varies the number of
fingers of each device, nf_n x 0.41 um and nf_p x 0.59 um.

Stages:
  H1 finger grid (and three points beyond its largest corner), ref clamps (pcg_clamp_ref as drawn, references VDD - 0.20 / 0.15 V), typ;
     each point with the driver's operating point (Eq. (1) loop gain)
  H2 the clamp references for the 3 best H1 drivers (the clamp must meet its DC limits at
     typ and slow, pcglib.clamp_dc)
  H3 every H1/H2 point within 0.2 %-point of the best that meets the clamp's DC limits, at slow
     and fast; and the chosen point with gs clamps (for comparison)
  HS the study's point (n 6/0.45, p 60/0.40; generator-study.md), rebuilt
The pick: DC limits met; within 0.1 %-point of the best efficiency is a tie, and the fewest fingers
(then the smallest overshoot) win; the swing must stay within -0.3 .. VDD + 0.3 V (issue 13 item 4)
at typ, slow and fast.
"""
import csv
import os
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402
import sweep as SW  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-hv-sweep.csv")
WN_F, WP_F, L_HV = 0.41, 0.59, 0.45  # per finger (um), fixed by the drawn frame
COLS = ["id", "stage", "corner", "clamp", "nf_n", "nf_p", "wn_um", "ln_um", "wp_um", "lp_um",
        "vrefp_V", "vrefn_V", "loop_gain_eq1", "osc", "f_MHz", "eff_pct", "eff_cons_pct", "vmin_V",
        "vmax_V", "phase_err_deg", "order_ok", "t_start_us", "p_load_uW", "p_drv_uW", "p_clamp_uW",
        "il_pk_uA", "clamp_dc_ok", "swing_ok", "sim_s"]
SWING = 0.3  # phases within -0.3 .. VDD + 0.3 V


def point(stage, corner, nfn, nfp, clamp="ref", dp=P.REF_DP, dn=P.REF_DN, wn=None, wp=None, ln=L_HV, lp=L_HV):
    wn = wn if wn is not None else round(nfn * WN_F, 3)
    wp = wp if wp is not None else round(nfp * WP_F, 3)
    if clamp == "gs":
        dp = dn = 0.0
    return {"id": "%s-%s-%s-n%gx%g-p%gx%g-d%g/%g" % (stage, corner, clamp, nfn, wn / max(nfn, 1), nfp,
                                                     wp / max(nfp, 1), dp, dn),
            "stage": stage, "corner": corner, "clamp": clamp, "drv_cell": "pcg_drv_hv",
            "drv": {"MN1": {"w": wn, "l": ln}, "MP1": {"w": wp, "l": lp}}, "dp": dp, "dn": dn,
            "tstop": 8e-6, "clamp_over": None,
            "row": {"clamp": clamp, "nf_n": nfn, "nf_p": nfp, "wn_um": wn, "ln_um": ln, "wp_um": wp, "lp_um": lp}}


def run(points, label):
    ops = {}
    for pt in points:
        key = (pt["corner"], repr(pt["drv"]))
        if key not in ops:
            op = P.drv_op(pt["corner"], pt["drv"], cell="pcg_drv_hv")
            ops[key] = P.eq2(P.LIND, P.CE, P.RE, op["rds"], op["gm"])
        pt["eq"] = ops[key]
    res = P.parallel(points, P.run_ring, label)
    rows = []
    for pt, m in zip(points, res):
        vdd = P.ALL_CORNERS[pt["corner"]][1]
        r = dict(pt["row"], id=pt["id"], stage=pt["stage"], corner=pt["corner"],
                 vrefp_V="%.3f" % (vdd - pt["dp"]) if pt["clamp"] == "ref" else "",
                 vrefn_V="%.3f" % pt["dn"] if pt["clamp"] == "ref" else "",
                 loop_gain_eq1="%.2f" % pt["eq"][2], osc=int(bool(m.get("osc"))), sim_s="%.0f" % m.get("sim_s", 0))
        if m.get("osc"):
            r.update(f_MHz="%.4f" % (m["f"] / 1e6), eff_pct="%.2f" % (100 * m["eff"]),
                     eff_cons_pct="%.2f" % (100 * m["eff_cons"]), vmin_V="%.3f" % m["vmin"],
                     vmax_V="%.3f" % m["vmax"], phase_err_deg="%.2f" % m["phase_err"],
                     order_ok=int(m["order_ok"]), t_start_us="%.3f" % (m["t_start"] * 1e6),
                     p_load_uW="%.3f" % (m["p_load"] * 1e6), p_drv_uW="%.3f" % (m["p_drv"] * 1e6),
                     p_clamp_uW="%.3f" % (m["p_clamp"] * 1e6), il_pk_uA="%.1f" % (m["il_pk"] * 1e6),
                     swing_ok=int(m["vmin"] >= -SWING and m["vmax"] <= vdd + SWING))
        r["_m"], r["_pt"] = m, pt
        rows.append(r)
    return rows


def swing_ok(r):
    m = r["_m"]
    return SW.good(r) and m["vmin"] >= -SWING and m["vmax"] <= m["vdd"] + SWING


def pick_hv(rows, ok):
    """The clamp meets its DC limits at typ and slow and ok(row) holds; efficiencies within 0.1
    %-point of the best are a tie (the sweep's resolution); among them the fewest fingers win (area,
    and the gate capacitance the driver puts on the phase line before it), then the smallest
    overshoot."""
    rows = [r for r in rows if ok(r) and SW.dc_ok(r)]
    if not rows:
        return None
    top = max(r["_m"]["eff"] for r in rows)
    tie = [r for r in rows if r["_m"]["eff"] >= top - 0.001]
    return min(tie, key=lambda r: (max(r["nf_n"], r["nf_p"]), r["nf_n"] + r["nf_p"], SW.overshoot(r)))


def main():
    quick = "--quick" in sys.argv
    t0 = time.time()
    nfns = (4, 16) if quick else (2, 4, 8, 16)
    nfps = (16, 64) if quick else (8, 16, 32, 64, 100)
    grid = [(a, b) for a in nfns for b in nfps if b >= a]
    if not quick:  # beyond the grid's corner: does it still pay?
        grid += [(32, 100), (16, 150), (32, 150)]
    h1 = run([point("H1", "typ", a, b) for a, b in grid], "H1")
    top = SW.best(h1, 1 if quick else 3)
    if not top:
        raise SystemExit("no hv driver point oscillates; see the CSV")
    refs = [(0.2, 0.15)] if quick else [(0.15, 0.1), (0.2, 0.1), (0.2, 0.2), (0.25, 0.15), (0.25, 0.2), (0.3, 0.2)]
    h2 = run([point("H2", "typ", r["nf_n"], r["nf_p"], dp=a, dn=b) for r in top for a, b in refs], "H2")
    # slow and fast for every point the pick could choose: the clamp meets its DC limits and the
    # efficiency is within 0.2 %-point of the best
    SW.add_dc(h1 + h2)
    ok12 = [r for r in h1 + h2 if swing_ok(r) and SW.dc_ok(r)]
    top12 = max(r["_m"]["eff"] for r in ok12)
    cand = [r for r in ok12 if r["_m"]["eff"] >= top12 - 0.002]
    h3 = run([dict(r["_pt"], id=r["id"].replace("-typ-", "-%s-" % c).replace("H1", "H3").replace("H2", "H3"),
                   stage="H3", corner=c) for r in cand for c in ("slow", "fast")], "H3")
    allrows = h1 + h2 + h3
    SW.add_dc(h3)

    def corners_ok(r):  # the swing holds at slow and fast too
        if not swing_ok(r):
            return False
        other = [x for x in h3 if x["_pt"]["drv"] == r["_pt"]["drv"] and x["_pt"]["dp"] == r["_pt"]["dp"]
                 and x["_pt"]["dn"] == r["_pt"]["dn"]]
        return len(other) == 2 and all(swing_ok(x) for x in other)

    pick = pick_hv(h1 + h2, corners_ok)
    extra = [point("HS", "typ", 0, 0, wn=6.0, wp=60.0, ln=0.45, lp=0.40, dp=0.25, dn=0.2)]
    if pick:
        extra.append(dict(pick["_pt"], id=pick["id"].replace("-ref-", "-gs-").replace("H1", "H3").replace("H2", "H3"),
                          stage="H3", clamp="gs", dp=0.0, dn=0.0, row=dict(pick["_pt"]["row"], clamp="gs")))
    hx = run(extra, "HX")
    SW.add_dc(hx)
    allrows += hx
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    tmp = OUT + ".tmp"
    with open(tmp, "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(allrows)
    os.replace(tmp, OUT)
    print("wrote %s: %d points in %.0f s" % (OUT, len(allrows), time.time() - t0))
    for r in SW.best(h1 + h2, 5):
        print("best: %s  %s" % (r["id"], r["_m"]["summary"]))
    for r in h3 + hx:
        print("%s  %s" % (r["id"], r["_m"].get("summary", r["_m"].get("error"))))
    print("PICK hv: %s" % ("none meets the rule" if pick is None else "%s  %s" % (pick["id"], pick["_m"]["summary"])))


if __name__ == "__main__":
    main()
