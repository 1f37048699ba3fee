#!/usr/bin/env python3
"""LC generators whose drive amplitude follows the load (issue 13, item 2 of the issue), with real
parts: every supply from the one VDD, the inductor with its ESR (2 pi f0 L / Q_L at Q_L = 40 and 200),
0.5 pF of pad on each node the inductor reaches (both tank nodes are external), and inductor values of
the E6 series that catalogue inductors come in (1, 2.2, 4.7 mH; their self-resonance is not modelled).
Every point starts from a 1 us supply ramp (no .ic, no uic). -> reports/generator-lc-sweep.csv

    python3 flow/pcg/sweep_lc.py [--quick]      # ~4 min on 8 cores

Families (schematic netlists written here; no drawn cell yet):
  X2  two-phase: one inductor between PA and PB, a cross-coupled CMOS inverter pair (sg13_hv, or
      sg13_lv) between them, the paper's load (Re 2 MOhm, Ce 500 fF) on each phase. The swing is set by
      the rails the pair switches to, the drive by the pair's negative resistance: no bias, no reference.
      pcg_start (its CDL) on PA holds PA low through the ramp and kicks it (without it the symmetric
      pair starts only from numerical noise, late or not at all).
  Q4  four-phase: two such tanks (PC0-PC2, PC1-PC3) locked in quadrature by four coupling inverters
      (k x the pair's width; a quadrature LC oscillator), pcg_start on PC0.
Efficiency: the paper's (energy in the loads over energy from VDD), over the last 10 periods of 15 us.
Stages: S1 X2 grid at typ (devices x L x Q_L; "cell" = the drawn core pcg_x2_hv, cdl/pcg_x2_hv.cdl);
S2 Q4 at typ; S3 the best X2 points at slow and fast; S4 pcg_x2_hv with 2.2 mH at slow and fast, and
extracted (Magic, flow/extract; build/extract or $PCG_EXTRACT_DIR) at typ and slow.
"""
import csv
import math
import os
import shutil
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-lc-sweep.csv")
COLS = ["id", "stage", "family", "corner", "dev", "wn_um", "wp_um", "l_um", "k", "L_mH", "Q_L", "esr_ohm",
        "cpad_pF", "f0_MHz", "osc", "f_MHz", "eff_pct", "vmin_V", "vmax_V", "order_ok", "lag_deg",
        "t_start_us", "p_load_uW", "p_sup_uW", "swing_ok", "sim_s"]
TSTOP, RAMP, CPAD = 15e-6, 1e-6, 0.5e-12


def deck(p):
    model, vdd, temp = P.ALL_CORNERS[p["corner"]]
    n = 2 if p["family"] == "X2" else 4
    ctot = P.CE + CPAD
    f0 = 1 / (2 * math.pi * math.sqrt(p["L"] * ctot / 2))
    esr = 2 * math.pi * f0 * p["L"] / p["Q_L"]
    dev = p["dev"]

    def inv(name, i, o, wn, wp):
        return ["X%sN %s %s 0 0 sg13_%s_nmos w=%s l=%s" % (name, o, i, dev, P.um(wn), P.um(p["l"])),
                "X%sP %s %s vdd vdd sg13_%s_pmos w=%s l=%s" % (name, o, i, dev, P.um(wp), P.um(p["l"]))]
    lines, subs = [], []
    if n == 2 and dev == "cell":  # the drawn core, from its CDL or as Magic extracts it
        nodes = ["pa", "pb"]
        net = p.get("netlist", "cdl")
        lines.append(P.instance("pcg_x2_hv", "XX2", {"PA": "pa", "PB": "pb", "VDD": "vdd", "VSS": "0"}, net))
        subs.append(P.subckt_text("pcg_x2_hv", None, net))
        lines += ["L1 pa m1 %g" % p["L"], "RL1 m1 pb %g" % esr]
    elif n == 2:
        nodes = ["pa", "pb"]
        lines += inv("C1", "pb", "pa", p["wn"], p["wp"]) + inv("C2", "pa", "pb", p["wn"], p["wp"])
        lines += ["L1 pa m1 %g" % p["L"], "RL1 m1 pb %g" % esr]
    else:
        nodes = ["pc0", "pc1", "pc2", "pc3"]
        for a, b in (("pc2", "pc0"), ("pc0", "pc2"), ("pc3", "pc1"), ("pc1", "pc3")):
            lines += inv("C" + b + a, a, b, p["wn"], p["wp"])
        # coupling: PC(k) driven by the inverse of PC(k-1): PC1 lags PC0 by 90 degrees (measured)
        for a, b in (("pc3", "pc0"), ("pc1", "pc2"), ("pc0", "pc1"), ("pc2", "pc3")):
            lines += inv("K" + b + a, a, b, p["k"] * p["wn"], p["k"] * p["wp"])
        lines += ["L1 pc0 m1 %g" % p["L"], "RL1 m1 pc2 %g" % esr, "L2 pc1 m2 %g" % p["L"], "RL2 m2 pc3 %g" % esr]
    for j, x in enumerate(nodes):
        lines += ["RE%d %s 0 %g" % (j, x, P.RE), "CE%d %s 0 %g" % (j, x, P.CE), "CP%d %s 0 %g" % (j, x, CPAD)]
    aid, sub = (P.startup_lines({"kind": "cell", "netlist": p.get("netlist", "cdl")}, vdd, RAMP)
                if p.get("aid", True) else ([], ""))
    aid = [l.replace(" pc0 ", " %s " % nodes[0]) for l in aid]
    text = "\n".join([P.libs(model, ["sg13_hv_" if dev in ("hv", "cell") else ""]), ".temp %g" % temp,
                      ".options method=gear", sub] + subs + ["VDD vdd 0 pwl(0 0 %g %g)" % (RAMP, vdd)] + lines + aid +
                     [".control", "tran 1n %g" % p.get("tstop", TSTOP), "wrdata lc.dat %s i(VDD)" % " ".join("v(%s)" % x for x in nodes),
                      ".endc", ".end"])
    return text, vdd, f0, esr, n


def run(p):
    text, vdd, f0, esr, n = deck(p)
    t0 = time.time()
    d, _ = P.run_deck(text)
    t, cols = P.read_wrdata(os.path.join(d, "lc.dat"))
    shutil.rmtree(d, ignore_errors=True)
    ph, i = cols[:n], cols[n]
    m = {"f0": f0, "esr": esr, "vdd": vdd, "osc": False}
    rise = [P.crossings(t, v, vdd / 2, True) for v in ph]
    if min(len(r) for r in rise) >= 13:
        tw0, tw1 = rise[0][-11], rise[0][-1]
        per = (tw1 - tw0) / 10
        i0 = next(k for k, x in enumerate(t) if x >= tw0)
        lo, hi = [min(v[i0:]) for v in ph], [max(v[i0:]) for v in ph]
        m["osc"] = min(h - l for h, l in zip(hi, lo)) > 0.5 * vdd
        e_load = sum(P.integrate(t, [x * x / P.RE for x in v], tw0, tw1) for v in ph)
        e_sup = P.integrate(t, [-vdd * x for x in i], tw0, tw1)
        lags = []
        for k in range(n):
            for tr in (x for x in rise[k] if tw0 <= x <= tw1 - per):
                nxt = [x for x in rise[(k + 1) % n] if x > tr]
                if nxt:
                    lags.append((nxt[0] - tr) / per * 360)
        want = 360 / n
        # start-up: after it every cycle of every phase spans 90 % of its final swing
        ts = 0.0
        for k, v in enumerate(ph):
            cr = [0.0] + rise[k]
            for a, b in zip(cr, cr[1:]):
                seg = v[next(j for j, x in enumerate(t) if x >= a):next((j for j, x in enumerate(t) if x > b), len(t))]
                if seg and max(seg) - min(seg) < 0.9 * (hi[k] - lo[k]):
                    ts = max(ts, b)
        j0 = next(k for k, x in enumerate(t) if x >= RAMP)
        m["vmin_ramp"], m["vmax_ramp"] = min(min(v[j0:]) for v in ph), max(max(v[j0:]) for v in ph)
        m.update(f=1 / per, eff=e_load / e_sup, vmin=min(lo), vmax=max(hi), p_load=e_load / (tw1 - tw0),
                 p_sup=e_sup / (tw1 - tw0), lag=(min(lags), max(lags)), t_start=ts,
                 order_ok=m["osc"] and all(abs(x - want) < 45 for x in lags))
    m["sim_s"] = time.time() - t0
    m["summary"] = ("f=%.2fMHz eff=%.1f%% swing=%.3f..%.3f lag=%.0f..%.0f start=%.2fus" % (
        m["f"] / 1e6, 100 * m["eff"], m["vmin"], m["vmax"], m["lag"][0], m["lag"][1], m["t_start"] * 1e6)
        if m["osc"] else "no oscillation")
    return m


def point(stage, family, corner, dev, wn, wp, L, QL, k=0.0, lg=None, netlist="cdl"):
    lg = lg or (0.13 if dev == "lv" else 0.45)
    name = dev if dev != "cell" else "pcg_x2_hv" + ("-extracted" if netlist == "extracted" else "")
    return {"id": "%s-%s-%s-%s-n%g-p%g-l%g-L%gmH-Q%d%s" % (stage, family, corner, name, wn, wp, lg, L * 1e3, QL,
                                                       "-k%g" % k if family == "Q4" else ""),
            "stage": stage, "family": family, "corner": corner, "dev": dev, "wn": wn, "wp": wp, "l": lg,
            "L": L, "Q_L": QL, "k": k, "netlist": netlist}


def row(p, m):
    r = {"id": p["id"], "stage": p["stage"], "family": p["family"], "corner": p["corner"], "dev": p["dev"],
         "wn_um": p["wn"], "wp_um": p["wp"], "l_um": p["l"], "k": p["k"] if p["family"] == "Q4" else "",
         "L_mH": "%g" % (p["L"] * 1e3), "Q_L": p["Q_L"], "cpad_pF": CPAD * 1e12, "osc": 0, "sim_s": "%.0f" % m.get("sim_s", 0)}
    if "error" in m:
        return r
    r.update(esr_ohm="%.0f" % m["esr"], f0_MHz="%.3f" % (m["f0"] / 1e6), osc=int(m["osc"]))
    if m["osc"]:
        vdd = m["vdd"]
        r.update(f_MHz="%.3f" % (m["f"] / 1e6), eff_pct="%.2f" % (100 * m["eff"]), vmin_V="%.3f" % m["vmin"],
                 vmax_V="%.3f" % m["vmax"], order_ok=int(m["order_ok"]), lag_deg="%.1f..%.1f" % m["lag"],
                 t_start_us="%.2f" % (m["t_start"] * 1e6), p_load_uW="%.3f" % (m["p_load"] * 1e6),
                 p_sup_uW="%.3f" % (m["p_sup"] * 1e6), swing_ok=int(m["vmin"] >= -0.3 and m["vmax"] <= vdd + 0.3))
    return r


def main():
    quick = "--quick" in sys.argv
    t0 = time.time()
    Ls = (2.2e-3,) if quick else (1e-3, 2.2e-3, 4.7e-3)
    devs = [("hv", 0.3, 0.45, 0.45), ("hv", 0.41, 0.59, 0.45), ("hv", 0.41, 0.59, 0.9), ("hv", 0.82, 1.18, 0.45),
            ("hv", 0.82, 2.36, 0.45), ("hv", 1.64, 2.36, 0.45), ("lv", 0.3, 0.9, 0.13), ("lv", 0.5, 1.5, 0.13),
            ("cell", 0.41, 0.59, 0.45)]
    if quick:
        devs = devs[1:2]
    s1 = [point("S1", "X2", "typ", d, wn, wp, L, Q, lg=lg) for d, wn, wp, lg in devs for L in Ls for Q in (40, 200)]
    s2 = [point("S2", "Q4", "typ", "hv", 0.82, 1.18, 2.2e-3, Q, k) for Q in (40, 200)
          for k in ((0.5,) if quick else (0.25, 0.5))]
    pts = s1 + s2
    res = P.parallel(pts, run, "lc")
    rows = [row(p, m) for p, m in zip(pts, res)]
    ok = [(p, m) for p, m in zip(s1, res[:len(s1)]) if m.get("osc") and m["order_ok"]]
    best = sorted(ok, key=lambda pm: -pm[1]["eff"])[:2 if quick else 4]
    s3 = [dict(p, id=p["id"].replace("S1-", "S3-").replace("-typ-", "-%s-" % c), stage="S3", corner=c)
          for p, _ in best for c in ("slow", "fast")]
    # the drawn core (pcg_x2_hv, two series 0.45 um fingers per device) at slow and fast, and as Magic
    # extracts it at typ and slow, with the E6 part in the middle (2.2 mH) at both Q_L
    s3 += [point("S4", "X2", c, "cell", 0.41, 0.59, 2.2e-3, Q, netlist=nl) for c, nl in
           (("slow", "cdl"), ("fast", "cdl"), ("typ", "extracted"), ("slow", "extracted")) for Q in (40, 200)]
    res3 = P.parallel(s3, run, "lc3")
    rows += [row(p, m) for p, m in zip(s3, res3)]
    with open(OUT + ".tmp", "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    os.replace(OUT + ".tmp", OUT)
    print("wrote %s: %d points in %.0f s" % (OUT, len(rows), time.time() - t0))
    for p, m in best:
        print("best X2: %s  %s" % (p["id"], m["summary"]))
    for p, m in zip(s3 + s2, res3 + res[len(s1):]):
        print("%s  %s" % (p["id"], m.get("summary", m.get("error"))))


if __name__ == "__main__":
    main()
