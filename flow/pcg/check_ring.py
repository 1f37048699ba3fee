#!/usr/bin/env python3
"""Checks of the power-clock generator cells as written in cdl/pcg_*.cdl (issue 4).

    python3 flow/pcg/check_ring.py [--fault noL|swap|probes|weakclamp]

Exits 1 if any check fails:
  DC    pcg_drv has a DC point with Eq. (1) stage gain above 1 (else the ring cannot start);
        each clamp meets its DC limits (pcglib.clamp_dc: current at the overshoot bound, current
        inside the rails) at typ and slow.
  ring  both clamp variants at typ and slow: the ring starts from v(PC0) = VDD (uic) and swings
        more than VDD/2 on every phase, PC0..PC3 each lag the previous by 90 +- 45 degrees, the
        peak inductor current stays within the clamps' rating I_PK, and the lines stay within the
        clamp's overshoot bound.
Planted faults (must fail): noL removes the inductor of stage 2; swap lands the inductors of
stages 1 and 2 on each other's phase line (the ring latches); probes reads PC1 and PC2 from each
other's line (the ring runs, the order is wrong); weakclamp shrinks both clamps 8x (DC limits).
About 10 s on 8 cores (four 6 us transients in parallel).
"""
import argparse
import os
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402


def main():
    a = argparse.ArgumentParser(description="pcg ring and clamp checks")
    a.add_argument("--fault", choices=["noL", "swap", "probes", "weakclamp"])
    o = a.parse_args()
    t0 = time.time()
    res = []  # (check, value text, limit text, ok)

    weak = None
    if o.fault == "weakclamp":
        weak = {n: {"w": w / 8, "l": l} for n, (w, l) in P.sizes("pcg_clamp_gs").items()}
    for corner in P.CORNERS:
        op = P.drv_op(corner)
        g = P.eq2(P.LIND, P.CE, P.RE, op["rds"], op["gm"])[2]
        res.append(("%s pcg_drv Eq.(1) stage gain at DC point %.3f V" % (corner, op["vm"]),
                    "%.2f" % g, "> 1", g > 1))
        for cl, dp, dn in (("gs", 0, 0), ("ref", P.REF_DP, P.REF_DN)):
            over = weak if cl == "gs" else None
            if weak and cl == "ref":
                over = {n: {"w": w / 8, "l": l} for n, (w, l) in P.sizes("pcg_clamp_ref").items()}
            for name, val, lim, ok in P.clamp_dc(cl, corner, over, dp, dn)[0]:
                res.append(("%s pcg_clamp_%s %s" % (corner, cl, name), "%.3g uA" % (val * 1e6), lim, ok))

    fault = o.fault if o.fault in ("noL", "swap", "probes") else None
    pts = [{"id": "%s/%s" % (cl, corner), "corner": corner, "clamp": cl, "fault": fault,
            "dp": P.REF_DP if cl == "ref" else 0.0, "dn": P.REF_DN if cl == "ref" else 0.0,
            "tstop": 6e-6} for cl in ("gs", "ref") for corner in P.CORNERS]
    for pt, m in zip(pts, P.parallel(pts, P.run_ring, "ring")):
        tag = "%s ring %s" % (pt["corner"], pt["clamp"])
        if "error" in m:
            res.append((tag + " simulates", m["error"], "no error", False))
            continue
        vdd = P.CORNERS[pt["corner"]][1]
        started = bool(m["osc"]) and m["t_start"] < pt["tstop"] / 2
        res.append((tag + " starts (every phase swings > VDD/2)", "%.2f us" % (m["t_start"] * 1e6)
                    if m["osc"] else "no oscillation", "< %.0f us" % (pt["tstop"] / 2 * 1e6), started))
        if not m["osc"]:
            res.append((tag + " phase order PC0..PC3", "n/a", "90 +- 45 deg", False))
            continue
        res.append((tag + " phase order PC0..PC3 (lag of each next phase)",
                    "%.1f..%.1f deg" % (m["lag_min"], m["lag_max"]), "90 +- 45 deg", m["order_ok"]))
        if "il_pk" in m:
            res.append((tag + " peak inductor current", "%.1f uA" % (m["il_pk"] * 1e6),
                        "<= %.0f uA" % (P.I_PK * 1e6), m["il_pk"] <= P.I_PK))
        ov = P.V_OV[pt["clamp"]]
        res.append((tag + " swing", "%.3f..%.3f V" % (m["vmin"], m["vmax"]),
                    "%.2f..%.2f V" % (-ov, vdd + ov), -ov <= m["vmin"] and m["vmax"] <= vdd + ov))

    w = max(len(r[0]) for r in res)
    for name, val, lim, ok in res:
        print("%s  %-*s  %-22s %s" % ("PASS" if ok else "FAIL", w, name, val, lim))
    nfail = sum(not r[3] for r in res)
    print("%d checks, %d failed%s, %.0f s" % (len(res), nfail, " (planted fault: %s)" % o.fault
                                              if o.fault else "", time.time() - t0))
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
