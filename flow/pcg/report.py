#!/usr/bin/env python3
"""Writes reports/generator.md and reports/generator-*.png for the power-clock generator (issue 4).

    python3 flow/pcg/report.py              # everything, the sweep included (~6 min on 8 cores)
    python3 flow/pcg/report.py --no-sweep   # reuse reports/generator-sweep.csv (~1 min)

Every number in the report comes from the runs made here (or from the sweep CSV); the paper's
figures are quoted with their line in ../shared/refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt.
"""
import bisect
import csv
import json
import math
import re
import os
import subprocess
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eq2  # noqa: E402
import pcglib as P  # noqa: E402
import png  # noqa: E402
import sweep as SW  # noqa: E402
import trim_q4 as T  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
REP = os.path.join(P.ROOT, "reports")
Q4_FAULT = os.path.join(P.ROOT, "tests", "cases", "generator", "q4_lead_on_lagging_line.toml")
PAPER = "bargagli-stoffi_resonant-90deg-shifter-generator.txt"
# Table 1, low-VT half (line 87-91): (L mH, C fF, eta %, f MHz), as printed
TABLE1_PAPER = [("1", "500", 75.6, 7.14), ("1", "500 (650)", 74.0, 6.94), ("1", "500 (350)", 75.2, 7.40),
                ("1 (1.3)", "500", 72.9, 7.96), ("1 (0.7)", "500", 74.0, 7.54)]


def base(clamp, corner="typ", **kw):
    pt = {"clamp": clamp, "corner": corner, "tstop": 10e-6,
          "dp": P.REF_DP if clamp == "ref" else 0.0, "dn": P.REF_DN if clamp == "ref" else 0.0}
    pt.update(kw)
    pt["id"] = pt.get("id", "%s/%s" % (clamp, corner))
    return pt


def timed(fn, *a, **kw):
    t0 = time.time()
    r = fn(*a, **kw)
    return r, time.time() - t0


def sh(cmd):
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=P.ROOT)
    return p, time.time() - t0


def pct(x):
    return "%.1f %%" % (100 * x)


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def start_cells(m):
    """A start check's columns from check_start.py --json: start, lock, lags of the last 5 us, swing."""
    return ["%.2f" % (m["t_start"] * 1e6) if m["osc"] else "latched",
            "%.2f" % (m["t_lock"] * 1e6) if m.get("t_lock") is not None else "never",
            "%.1f..%.1f" % tuple(m["lags_all"][:2]) if m.get("lags_all") else "-",
            "%.3f..%.3f" % (m["vmin_ramp"], m["vmax_ramp"]) if m["osc"] else "-"]


def fault_lags(fa):
    """A planted fault's lags of the last 5 us (or why there are none)."""
    return ("%.1f..%.1f" % tuple(fa["lags_all"][:2]) if fa.get("lags_all") else "no osc.") if fa else "-"


def plot_phases(path, m, nper=4, title=""):
    t, ph = m["wave"]
    tw1 = m["window"][1]
    tw0 = tw1 - nper / m["f"]
    i0, i1 = bisect.bisect_left(t, tw0), bisect.bisect_right(t, tw1)
    step = max(1, (i1 - i0) // 2000)
    ts = t[i0:i1:step]
    vdd = m["vdd"]
    png.plot(path, ts, [("PC%d" % k, v[i0:i1:step]) for k, v in enumerate(ph)],
             min(-0.6, m["vmin"] - 0.05), max(vdd + 0.6, m["vmax"] + 0.05), hlines=(0.0, vdd), title=title)


def plot_start(path, m, title=""):
    t, ph = m["wave"]
    step = max(1, len(t) // 3000)
    vdd = m["vdd"]
    png.plot(path, t[::step], [("PC%d" % k, v[::step]) for k, v in enumerate(ph)], -0.6, vdd + 0.6,
             hlines=(0.0, vdd), title=title)


def sections(argv):
    """--sections [--start-json KEY=FILE ...]: rewrite only the LC and four-phase sections of an existing
    reports/generator.md from the CSVs (and check_start.py JSON files: keys cdl, noaid, q4fault; q4ext and
    q4extfault for pcg_q4_hv extracted, good and with the planted fault), leaving the rest of the report as
    its last full run wrote it."""
    starts = {}
    for a in argv:
        if "=" in a:
            k, f = a.split("=", 1)
            last = [l for l in open(f + ".log").read().splitlines() if " checks, " in l] if os.path.isfile(f + ".log") else []
            starts[k] = (json.load(open(f)), last[-1] if last else "")
    path = os.path.join(REP, "generator.md")
    md = open(path).read()
    a = md.index("## LC generators with real parts")
    b = md.index("## DC tests")
    md = md[:a] + lc_md() + "\n" + q4_md(starts if "cdl" in starts else None) + "\n" + md[b:]
    with open(path + ".tmp", "w") as f:
        f.write(md)
    os.replace(path + ".tmp", path)
    print("rewrote the LC and four-phase sections of reports/generator.md")


def main():
    if "--sections" in sys.argv:
        return sections([a for a in sys.argv[1:] if a != "--sections"])
    t_all = time.time()
    os.makedirs(REP, exist_ok=True)
    times = []

    # 1. the sweep (design exploration)
    if "--no-sweep" not in sys.argv:
        p, dt = sh([sys.executable, os.path.join(HERE, "sweep.py")])
        if p.returncode:
            sys.exit("sweep failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])
        print("\n".join(l for l in p.stdout.splitlines() if l.startswith(("wrote", "PICK"))), flush=True)
        times.append(("design sweep (flow/pcg/sweep.py)", dt))
        p, dt = sh([sys.executable, os.path.join(HERE, "sweep_hv.py")])
        if p.returncode:
            sys.exit("sweep_hv failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])
        print("\n".join(l for l in p.stdout.splitlines() if l.startswith(("wrote", "PICK"))), flush=True)
        times.append(("pcg_drv_hv sweep (flow/pcg/sweep_hv.py)", dt))
        p, dt = sh([sys.executable, os.path.join(HERE, "sweep_lc.py")])
        if p.returncode:
            sys.exit("sweep_lc failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])
        print("\n".join(l for l in p.stdout.splitlines() if l.startswith("wrote")), flush=True)
        times.append(("LC generator sweep (flow/pcg/sweep_lc.py)", dt))
    sweep = list(csv.DictReader(open(os.path.join(REP, "generator-sweep.csv"))))

    # 2. Eq. (2) and DC tests
    t0 = time.time()
    eqs = {c: eq2.text(c) for c in P.CORNERS}
    dcs = {(cl, c): P.clamp_dc(cl, c, None, *( (P.REF_DP, P.REF_DN) if cl == "ref" else (0, 0)))
           for cl in ("gs", "ref") for c in P.CORNERS}
    times.append(("Eq. (2) operating points and clamp DC sweeps", time.time() - t0))

    # 3. ring runs: chosen sizing, both clamps, typ and slow; Table 1; start from the DC point
    pts = [base(cl, c) for cl in ("gs", "ref") for c in P.CORNERS]
    t1 = [("1", "500", {}), ("1", "500 (650)", {"Ce": [650e-15] + [P.CE] * 3}),
          ("1", "500 (350)", {"Ce": [350e-15] + [P.CE] * 3}), ("1 (1.3)", "500", {"L": [1.3e-3] + [P.LIND] * 3}),
          ("1 (0.7)", "500", {"L": [0.7e-3] + [P.LIND] * 3})]
    for cl in ("gs", "ref"):
        pts += [base(cl, id="T1 %s L=%s C=%s" % (cl, a, b), **kw) for a, b, kw in t1[1:]]
        pts.append(base(cl, id="dcstart %s" % cl, ic="dc"))
    # The same ring from the cells as Magic extracts them (flow/extract; `make extract` first).
    pts += [base(cl, c, id="ext %s/%s" % (cl, c), netlist="extracted") for cl in ("gs", "ref") for c in P.CORNERS]
    # issue 13: pcg_drv_hv beside pcg_drv (CDL and extracted), the start-up cell's standing cost, and
    # one start from a supply ramp kept for the plot
    pts += [base("ref", c, id="hv ref/%s" % c, drv_cell="pcg_drv_hv") for c in P.CORNERS]
    pts += [base("ref", c, id="ext hv ref/%s" % c, drv_cell="pcg_drv_hv", netlist="extracted") for c in P.CORNERS]
    pts.append(base("gs", "typ", id="hv gs/typ", drv_cell="pcg_drv_hv"))
    pts += [base("ref", c, id="settled %s/%s" % (d, c), drv_cell=d, aid={"kind": "cell"})
            for d in P.DRIVERS for c in P.CORNERS]
    pts.append(base("ref", "typ", id="ramp hv/typ", drv_cell="pcg_drv_hv", ramp=1e-6, tstop=4e-6, tstep=1e-9,
                    aid={"kind": "cell"}))
    t0 = time.time()
    keep = {"gs/typ": "/tmp/pcg_report_gs", "ref/typ": "/tmp/pcg_report_ref", "hv ref/typ": "/tmp/pcg_report_hv",
            "ramp hv/typ": "/tmp/pcg_report_ramp"}
    res = P.parallel(pts, lambda pt: P.run_ring(pt, keep.get(pt["id"])), "report")
    times.append(("%d ring transients (10 us each, in parallel)" % len(pts), time.time() - t0))
    R = {pt["id"]: m for pt, m in zip(pts, res)}
    for k in R:
        if "error" in R[k]:
            sys.exit("run %s failed: %s" % (k, R[k]["error"]))
    plot_phases(os.path.join(REP, "generator-phases-gs.png"), R["gs/typ"], title="gs typ")
    plot_phases(os.path.join(REP, "generator-phases-ref.png"), R["ref/typ"], title="ref typ")
    plot_phases(os.path.join(REP, "generator-phases-hv.png"), R["hv ref/typ"], title="HV ref typ")
    plot_start(os.path.join(REP, "generator-start-hv.png"), R["ramp hv/typ"], title="HV ref typ, 1 us ramp")

    # issue 13: start from a supply ramp at typ, slow, fast (flow/pcg/check_start.py), CDL and extracted,
    # and the planted fault without the start-up cell
    t0 = time.time()
    starts = {}
    for key, args in (("cdl", []), ("extracted", ["--netlist", "extracted"]), ("noaid", ["--fault", "noaid"]),
                      ("q4fault", ["--fault-file", Q4_FAULT]),
                      ("q4extfault", ["--netlist", "extracted", "--fault-file", Q4_FAULT])):
        js = "/tmp/pcg_report_start_%s.json" % key
        p, _ = sh([sys.executable, os.path.join(HERE, "check_start.py"), "--json", js] + args)
        if p.returncode != (1 if key in ("noaid", "q4fault", "q4extfault") else 0) or not os.path.isfile(js):
            sys.exit("check_start.py %s: exit %d\n%s" % (key, p.returncode, p.stdout[-2000:] + p.stderr[-1000:]))
        starts[key] = (json.load(open(js)), p.stdout.strip().splitlines()[-1])
    starts["q4ext"] = starts["extracted"]  # its pcg_q4_hv rows feed the drawn subsection
    times.append(("start from a 1 us ramp: 3 generators x 3 corners, CDL, extracted, without pcg_start", time.time() - t0))
    hv_ops = {c: P.drv_op(c, cell="pcg_drv_hv") for c in P.CORNERS}

    # 4. the checks, good and with each planted fault
    t0 = time.time()
    checks = []
    for f in (None, "noL", "swap", "probes", "weakclamp"):
        p, dt = sh([sys.executable, os.path.join(HERE, "check_ring.py")] + (["--fault", f] if f else []))
        last = p.stdout.strip().splitlines()[-1]
        fails = [l.split("  ")[1].strip() for l in p.stdout.splitlines() if l.startswith("FAIL")]
        checks.append((f or "none", p.returncode, last.split(",")[1].strip(), "%.0f s" % dt,
                       "; ".join(sorted(set(x.split(" ", 1)[1] for x in fails)))[:160] or "-"))
    times.append(("check_ring.py, good + 4 planted faults", time.time() - t0))

    md = write_md(sweep, eqs, dcs, R, t1, checks)
    t0 = time.time()
    kc = kit_checks()
    times.append(("kit DRC and LVS of pcg_drv_hv, pcg_start, pcg_x2_hv", time.time() - t0))
    md = md.replace("@@ISSUE13@@", issue13_md(R, starts, hv_ops, eqs, kc))
    times.append(("whole report", time.time() - t_all))
    md = md.replace("@@TIMES@@", table(["step", "wall time"], [(a, "%.0f s" % b) for a, b in times]))
    with open(os.path.join(REP, "generator.md") + ".tmp", "w") as f:
        f.write(md)
    os.replace(os.path.join(REP, "generator.md") + ".tmp", os.path.join(REP, "generator.md"))
    print("wrote reports/generator.md in %.0f s" % (time.time() - t_all))


def write_md(sweep, eqs, dcs, R, t1, checks):
    drv, gs, ref = P.sizes("pcg_drv"), P.sizes("pcg_clamp_gs"), P.sizes("pcg_clamp_ref")
    cols = [("gs", "typ"), ("gs", "slow"), ("ref", "typ"), ("ref", "slow")]
    M = [R["%s/%s" % c] for c in cols]
    E = {c: eqs[c][1] for c in P.CORNERS}
    L = []
    w = L.append
    w("# Four-phase power-clock generator: simulation and design exploration (issue 4)\n")
    w("Generated by `python3 flow/pcg/report.py` (the sweeps included; `--no-sweep` reuses "
      "reports/generator-sweep.csv, generator-hv-sweep.csv and generator-lc-sweep.csv). ngspice %s with the kit's sg13_lv models (`cornerMOSlv.lib`; sg13_hv, `cornerMOShv.lib`, for pcg_drv_hv), "
      "benches built from the hand-written cdl/pcg_*.cdl. typ = mos_tt 1.20 V 25 C, slow = mos_ss "
      "1.08 V 125 C. Paper: ../shared/refs/%s (cited by line).\n" % (ngspice_version(), PAPER))
    w("Run times on this machine (8 cores):\n\n@@TIMES@@\n")

    w("## Chosen sizing\n")
    w(table(["cell", "device", "W/L (um)", "fingers when drawn"], [
        ("pcg_drv", "MN1 (nMOS)", "%.2f/%.2f" % drv["MN1"], "1"),
        ("pcg_drv", "MP1 (pMOS, W/L ten times)", "%.2f/%.2f" % drv["MP1"], "2 x %.2f" % (drv["MP1"][0] / 2)),
        ("pcg_clamp_gs", "MP1, MN1 (gates on VDD / VSS)", "%.2f/%.2f" % gs["MP1"], "8 x %.2f" % (gs["MP1"][0] / 8)),
        ("pcg_clamp_ref", "MP1, MN1 (gates on VREFP / VREFN)", "%.2f/%.2f" % ref["MP1"], "8 x %.2f" % (ref["MP1"][0] / 8))]))
    w("\nReferences of pcg_clamp_ref: VREFP = VDD - %.2f V (%.2f V at typ), VREFN = VSS + %.2f V. "
      "They carry gate current only. Why: the clamp gate then holds %.2f / %.2f V of the threshold "
      "(MP1 |Vt| and MN1 Vt are about %.2f / %.2f V at the driver's DC point, see Eq. (2) below), so the "
      "clamp conducts at a smaller overshoot than with its gate on the rail; a larger offset makes the "
      "clamps conduct inside the rails (VDD -> PH -> VSS) and costs more than it saves (sweep stages "
      "S3, S3b); the DC test caps that standing current at VDD/(2 Re) at typ and slow. MN1 gets the "
      "smaller offset because its leakage at Vds near VDD is the larger one (measured, DC table below). "
      "The paper's references (1.3 / 0.5 V at 1.8 V, line 97) sit on the *sources* of low-VT clamps; "
      "that reading was simulated too (stage S3c in the CSV) and sends the clamp current into the "
      "references; it measured lower (table in the sweep section).\n"
      % (P.REF_DP, 1.2 - P.REF_DP, P.REF_DN, P.REF_DP, P.REF_DN, abs(E["typ"]["op"]["MP1_vth"]),
         E["typ"]["op"]["MN1_vth"]))

    w("## Eq. (2) (line 56) with r_ds from the operating point\n")
    w("`python3 flow/pcg/eq2.py [--corner slow]` prints:\n")
    for c in P.CORNERS:
        w("```\n%s\n```\n" % eqs[c][0])
    fm = R["ref/typ"]["f"]
    w("The full and approximate forms differ by %.2f %% (typ): r_ds = %.0f kOhm is small against Re. "
      "The measured frequencies are lower than both (table below); 1 mH would need Ce = %.0f fF to "
      "resonate at the measured %.3f MHz (ref, typ). The clamps' and the next driver's capacitance "
      "(cgg = %.1f fF) add to Ce, and the clamped, trapezoidal swing is not the small-signal resonance "
      "Eq. (2) describes; the two parts are not separated here. The Eq. (1) stage gain at the DC point "
      "is %.1f (typ), far above the paper's 1.5 to 3.\n"
      % (100 * (E["typ"]["f_full"] / E["typ"]["f_apx"] - 1), E["typ"]["op"]["rds"] / 1e3,
         1e15 / ((2 * math.pi * fm) ** 2 * P.LIND), fm / 1e6, E["typ"]["op"]["cgg"] * 1e15, E["typ"]["gain"]))

    w("## Ring metrics, chosen sizing, both clamp variants, typ and slow\n")
    w("Bench: four pcg_drv, four ideal 1 mH inductors, Re = 2 MOhm and Ce = 500 fF per phase, one clamp "
      "per phase; stage k's driver takes PC(k+1) and drives PC(k) through L(k). Start: `.ic v(pc0)=VDD` "
      "with `uic` (all other nodes 0). Window: the last 10 whole periods of a 10 us run. Efficiency as "
      "the paper defines it (line 70): energy dissipated in the four Re over the energy from the DC "
      "supplies (VDD, and VREFP/VREFN for the ref variant, net). Phase error: largest distance of any "
      "VDD/2 crossing (rising or falling, all phases) from the ideal quarter-period grid fitted to the "
      "window. Start-up: the time after which every cycle of every phase spans 90 % of its final swing.\n")
    rows = []
    def row(name, f, paper=("", "", "")):
        rows.append([name] + [f(m, c) for m, c in zip(M, cols)] + list(paper))
    row("frequency (MHz)", lambda m, c: "%.3f" % (m["f"] / 1e6), ("7.14 (Table 1 low VT, line 87)", "", ""))
    row("Eq. (2) full / approx (MHz)", lambda m, c: "%.3f / %.3f" % (E[c[1]]["f_full"] / 1e6, E[c[1]]["f_apx"] / 1e6),
        ("7 (design, line 66)", "", ""))
    row("efficiency (paper's definition)", lambda m, c: pct(m["eff"]),
        ("85 % (line 70); 75.6 % low VT, adder load (line 76)", "76 % (line 97)", "76 % (line 97)"))
    row("phase error (deg)", lambda m, c: "%.1f" % m["phase_err"], ("0.9 nominal (line 72)", "", ""))
    row("lag PC(k) -> PC(k+1) (deg)", lambda m, c: "%.1f..%.1f" % (m["lag_min"], m["lag_max"]))
    row("swing min..max (V)", lambda m, c: "%.3f..%.3f" % (m["vmin"], m["vmax"]),
        ("", "-0.7..2.6 at 1.8 V (line 97)", "-0.3..2.1 at 1.8 V (line 97)"))
    row("beyond VDD / below 0 V (V)", lambda m, c: "%.3f / %.3f" % (m["vmax"] - m["vdd"], -m["vmin"]),
        ("", "0.8 / 0.7", "0.3 / 0.3"))
    row("start-up time (us)", lambda m, c: "%.2f" % (m["t_start"] * 1e6))
    row("peak inductor current (uA)", lambda m, c: "%.1f" % (m["il_pk"] * 1e6))
    row("power: loads / supply (uW)", lambda m, c: "%.2f / %.2f" % (m["p_load"] * 1e6, m["p_sup"] * 1e6))
    row("loss: drivers / clamps (uW)", lambda m, c: "%.2f / %.2f" % (m["p_drv"] * 1e6, m["p_clamp"] * 1e6))
    w(table(["", "gs typ", "gs slow", "ref typ", "ref slow", "paper, Schottky", "paper, MOS gs", "paper, MOS ref"], rows))
    m0 = R["ref/typ"]
    g0 = R["gs/typ"]
    w("\nThe ref clamp brings the swing closer to 0..VDD than the gs clamp: %.3f..%.3f V against "
      "%.3f..%.3f V at typ, %.3f..%.3f V against %.3f..%.3f V at slow.\n"
      % (m0["vmin"], m0["vmax"], g0["vmin"], g0["vmax"], R["ref/slow"]["vmin"], R["ref/slow"]["vmax"],
         R["gs/slow"]["vmin"], R["gs/slow"]["vmax"]))
    w("![four phases, gs clamps, typ](generator-phases-gs.png)\n")
    w("![four phases, ref clamps, typ](generator-phases-ref.png)\n")
    w("Four periods of the steady state at typ (PC0 blue, PC1 red, PC2 green, PC3 purple; dashed: 0 V "
      "and VDD; x in us from the window start). Drawn by flow/pcg/png.py (matplotlib is not installed).\n")

    w("## The ring from the extracted cells\n")
    w("The same bench with pcg_drv and the clamps as Magic extracts their layouts (flow/extract: C only, "
      "cthresh 0; the kit model's pre_layout=0, the parasitics being extracted), next to the schematic "
      "(CDL) runs above.\n")
    xrows = []
    for cl in ("gs", "ref"):
        for c in P.CORNERS:
            a_, b_ = R["%s/%s" % (cl, c)], R["ext %s/%s" % (cl, c)]
            xrows.append(["%s %s" % (cl, c), "%.3f / %.3f" % (a_["f"] / 1e6, b_["f"] / 1e6),
                          "%s / %s" % (pct(a_["eff"]), pct(b_["eff"])),
                          "%.1f / %.1f" % (a_["phase_err"], b_["phase_err"]),
                          "%.2f..%.2f / %.2f..%.2f" % (a_["vmin"], a_["vmax"], b_["vmin"], b_["vmax"]),
                          "%s / %s" % ("ok" if a_["order_ok"] else "WRONG", "ok" if b_["order_ok"] else "WRONG")])
    w(table(["", "f CDL / extracted (MHz)", "efficiency", "phase error (deg)", "swing (V)", "phase order"], xrows))
    w("")
    w("## Table 1's experiment (line 80-91): one reactive element of stage 0 changed, typ\n")
    trow = []
    for (a, b, kw), pap in zip(t1, TABLE1_PAPER):
        g = R["gs/typ"] if not kw else R["T1 gs L=%s C=%s" % (a, b)]
        r = R["ref/typ"] if not kw else R["T1 ref L=%s C=%s" % (a, b)]
        trow.append([a, b, pct(g["eff"]), "%.3f" % (g["f"] / 1e6), "%.1f" % g["phase_err"],
                     pct(r["eff"]), "%.3f" % (r["f"] / 1e6), "%.1f" % r["phase_err"],
                     "%.1f" % pap[2], "%.2f" % pap[3]])
    w(table(["L [mH]", "C [fF]", "eta gs", "f gs [MHz]", "phase err gs [deg]", "eta ref", "f ref [MHz]",
             "phase err ref [deg]", "paper eta [%] (VT 0.4 V)", "paper f [MHz]"], trow))
    w("")

    w(sweep_md(sweep, R, E))

    w("## Start from the DC point (no initial condition)\n")
    for cl in ("gs", "ref"):
        m = R["dcstart %s" % cl]
        w("- %s: from the DC operating point (every node at the inverter threshold) and a 1 uA, 10 ns "
          "push into PC0, the ring %s.\n" % (cl, "oscillates: " + m["summary"] if m.get("osc")
                                              else "does not oscillate (it latches)"))
    op = E["typ"]["op"]
    gdc = op["gm"] / (op["gds"] + 1 / P.RE)
    w("Four inverters in a ring also form a latch, and its DC loop gain is far above 1 (each stage "
      "gm x (r_ds || Re) = %.1f at typ, from the operating point), so it wins over the oscillation from "
      "a symmetric start. The benches above therefore start "
      "from `.ic v(pc0)=VDD` with `uic`, as the kit notes say. On silicon the start-up cell pcg_start "
      "does it (next section).\n" % gdc)
    w("@@ISSUE13@@")

    w("## DC tests (used by flow/pcg/check_ring.py)\n")
    w("Clamp current versus PH from -0.5 V to VDD + 0.5 V (10 mV steps); limits from pcglib.clamp_dc: "
      "the clamp must carry I_PK = %.0f uA (above every peak inductor current measured above) within "
      "%.1f V (gs) / %.1f V (ref) beyond each rail, and draw less than the load's own mid-swing current "
      "VDD/(2 Re) inside the rails (0.1 V from each).\n" % (P.I_PK * 1e6, P.V_OV["gs"], P.V_OV["ref"]))
    rows = []
    for (cl, c), (lims, iv) in dcs.items():
        for name, val, lim, ok in lims:
            rows.append(["pcg_clamp_%s" % cl, c, name, "%.3g uA" % (val * 1e6), lim, "pass" if ok else "FAIL"])
    w(table(["cell", "corner", "figure", "measured", "limit", ""], rows))
    w("\nClamp current into PH (uA; negative = the clamp sources current into the line):\n")
    rows = []
    for (cl, c), (lims, (v, i, ivdd, vdd)) in dcs.items():
        at = lambda x: i[min(range(len(v)), key=lambda k: abs(v[k] - x))]
        rows.append(["%s %s" % (cl, c)] + ["%.3g" % (at(x) * 1e6) for x in
                    (-0.5, -0.3, -0.2, 0.1, vdd / 2, vdd - 0.1, vdd + 0.2, vdd + 0.3, vdd + 0.5)])
    w(table(["clamp", "-0.5", "-0.3", "-0.2", "0.1", "VDD/2", "VDD-0.1", "VDD+0.2", "VDD+0.3", "VDD+0.5"], rows))
    w("\npcg_drv operating point (IN = OUT, Re to VSS), from the Eq. (2) runs:\n")
    w(table(["corner", "V(OUT) (V)", "through-current (uA)", "gm_n + gm_p (uS)", "r_ds (kOhm)", "Eq. (1) gain"],
            [[c, "%.3f" % E[c]["op"]["vm"], "%.2f" % (E[c]["op"]["MN1_ids"] * 1e6), "%.0f" % (E[c]["op"]["gm"] * 1e6),
              "%.1f" % (E[c]["op"]["rds"] / 1e3), "%.2f" % E[c]["gain"]] for c in P.CORNERS]))
    w("\n## Checks: `python3 flow/pcg/check_ring.py [--fault noL|swap|probes|weakclamp]`\n")
    w("Good cells must pass; each planted fault must fail (noL: inductor of stage 2 removed; swap: the "
      "inductors of stages 1 and 2 land on each other's line; probes: the bench reads PC1 and PC2 from "
      "each other's line; weakclamp: both clamps 8x narrower).\n")
    w(table(["fault", "exit code", "result", "time", "failed checks"], checks))
    w("")
    return "\n".join(L)


def sweep_md(sweep, R, E):
    L = []
    w = L.append
    ok = [r for r in sweep if r["osc"] == "1" and r.get("order_ok") == "1"]
    typ = [r for r in ok if r["corner"] == "typ"]
    bestr = max(typ, key=lambda r: float(r["eff_pct"]))
    w("## Design exploration (reports/generator-sweep.csv, %d points)\n" % len(sweep))
    w("`python3 flow/pcg/sweep.py` (stages in its docstring). Every point is one 8 us ring transient "
      "plus the driver's operating point for the Eq. (1) loop gain; columns: sizes, references, loop "
      "gain, Eq. (2), oscillation, frequency, efficiency (and a conservative one that credits no energy "
      "returned to a reference), swing, phase error, order, start-up, the power split, peak inductor "
      "current, and whether the clamp meets its DC limits at both corners.\n")
    w("**Best efficiency reached: %s %% at typ** (%s). The naive point (nMOS 1/0.13, pMOS 10/0.13, gs "
      "clamps 1/0.13) measured %s.\n" % (bestr["eff_pct"], bestr["id"], naive(sweep)))
    # S1 matrix
    s1 = [r for r in sweep if r["stage"] == "S1"]
    s1q = {(r["wn_um"], r["ln_um"]): r for r in sweep if r["stage"] == "S1q"}
    lns = sorted({r["ln_um"] for r in s1}, key=float)
    wns = sorted({r["wn_um"] for r in s1}, key=float)
    cell = {}
    for r in s1:
        k = (r["wn_um"], r["ln_um"])
        if r["osc"] == "1":
            cell[k] = "%s %% (g %s)" % (r["eff_pct"], r["loop_gain_eq1"])
        else:
            q = s1q.get(k)
            cell[k] = "latch (g %s)%s" % (r["loop_gain_eq1"], "; quad start %s %%" % q["eff_pct"]
                                         if q and q["osc"] == "1" else "; no osc. from quad start")
    w("Stage S1, driver grid with the naive gs clamps (1/0.13): efficiency and Eq. (1) stage gain g; "
      "pMOS W = 10 x nMOS W at the same L. \"latch\": the ring latched from the standard start; \"quad\": "
      "rerun from the four phases in quadrature.\n")
    w(table(["nMOS W \\ L (um)"] + lns, [[wn] + [cell.get((wn, ln), "") for ln in lns] for wn in wns]))
    gain_ok = [r for r in sweep if r["stage"] in ("S1", "S1q") and 1.5 <= float(r["loop_gain_eq1"]) <= 3]
    s1ok = [r for r in s1 if r["osc"] == "1"]
    b1 = max(s1ok, key=lambda r: float(r["eff_pct"]))
    g_s1 = [r for r in gain_ok if r["stage"] == "S1"]
    g_run = [r for r in gain_ok if r["osc"] == "1"]
    w("\nThe paper's loop gain of 1.5 to 3 (line 66) lands on long, narrow drivers here (%d S1 points, "
      "%d of them oscillate from the standard start); those that oscillate from either start reach "
      "%s %% at best, with swing %s. The best S1 driver, %s/%s um, has g = %s (%s %%). Driver loss "
      "at L = 0.13 um against nMOS W: %s.\n"
      % (len(g_s1), len([r for r in g_s1 if r["osc"] == "1"]),
         max([r["eff_pct"] for r in g_run], key=float) if g_run else "-",
         ", ".join(sorted({"%s..%s V" % (r["vmin_V"], r["vmax_V"]) for r in g_run}))[:80] or "-",
         b1["wn_um"], b1["ln_um"], b1["loop_gain_eq1"], b1["eff_pct"],
         ", ".join("%s um %s uW" % (r["wn_um"], r["p_drv_uW"]) for r in s1ok if r["ln_um"] == "0.13")))
    # top rows of each clamp family
    fam = []
    for lab, f in (("gs (S2)", lambda r: r["clamp"] == "gs" and r["stage"] == "S2"),
                   ("ref, gate-biased (S3, S3b)", lambda r: r["clamp"] == "ref" and r["stage"] in ("S3", "S3b")),
                   ("ref, paper-literal sources on refs (S3c)", lambda r: r["clamp"] == "ref_src")):
        rr = sorted([r for r in typ if f(r)], key=lambda r: -float(r["eff_pct"]))[:4]
        for r in rr:
            fam.append([lab, r["id"], r["eff_pct"], r["eff_cons_pct"], "%s..%s" % (r["vmin_V"], r["vmax_V"]),
                        r["phase_err_deg"], r["f_MHz"], r["p_drv_uW"], r["p_clamp_uW"], r["p_load_uW"],
                        r["clamp_dc_ok"]])
    w("Best points of each clamp family at typ:\n")
    w(table(["family", "point", "eta %", "eta cons. %", "swing V", "phase err", "f MHz", "P drv uW",
             "P clamp uW", "P load uW", "DC ok"], fam))
    for cl in ("gs", "ref"):
        r = csv_pick(sweep, cl)
        w("- pick %s: %s" % (cl, "none meets the rule" if r is None else "%s, %s %%, swing %s..%s V; %s" % (
            r["id"], r["eff_pct"], r["vmin_V"], r["vmax_V"],
            "the CDL as written" if matches_cdl(r, cl) else "**differs from the CDL as written**")))
    w("\nThe choice (sweep.py `pick`): the clamp must meet its DC limits at typ and slow; efficiencies "
      "within 0.1 %-point of the best count as a tie and the smallest overshoot wins; the ref variant "
      "must also stay within 0.25 V of the rails (the PFAL cells' junctions to the well and substrate "
      "must stay far from forward conduction). The gs pick and the ref pick are the CDL as written; "
      "the ring table above re-measures them.\n")
    # the limit
    m = R["ref/typ"]
    z0 = math.sqrt(P.LIND / P.CE)
    q = 2 * math.pi * m["f"] * P.RE * P.CE
    v, i, ivdd, vdd = P.clamp_iv("ref", "typ", None, P.REF_DP, P.REF_DN)
    vx = lambda lvl: next(v[k] for k in range(len(v)) if v[k] > vdd and i[k] >= lvl)
    v1, v2 = vx(1e-6), vx(m["il_pk"])
    w("### What limits the efficiency\n")
    w("Loss split of the chosen ref point at typ: loads %.2f uW, drivers %.2f uW, clamps %.2f uW "
      "(supply %.2f uW). The tank is very lightly loaded (Q = 2 pi f Re Ce = %.0f), so an inverter that "
      "swings rail to rail drives the line far past the rails and the clamps must take the whole inductor "
      "current for much of each half period: %.1f uA peak (VDD/sqrt(L/Ce) = %.1f uA), about %.0f times "
      "the load's own current VDD/(2 Re). That current flows through the drivers' channels and through "
      "the clamps at their overshoot. A clamp biased by a DC reference cannot both stay off inside the "
      "rails and conduct at a small overshoot: the measured ref clamp goes from 1 uA at VDD + %.0f mV to "
      "%.1f uA at VDD + %.0f mV (%.0f mV per decade, subthreshold), so the overshoot, and the clamp loss, "
      "stay. Narrower drivers trade clamp loss for channel loss, wider ones add crossover current "
      "(Vtn + |Vtp| = %.2f V at the driver's DC point, below VDD = 1.2 V; driver loss against W above). "
      "Best measured: %s %%, against the paper's 76 %% with MOSFET clamps at 1.8 V.\n"
      % (m["p_load"] * 1e6, m["p_drv"] * 1e6, m["p_clamp"] * 1e6, m["p_sup"] * 1e6, q, m["il_pk"] * 1e6,
         vdd / z0 * 1e6, m["il_pk"] / (vdd / (2 * P.RE)), (v1 - vdd) * 1e3, m["il_pk"] * 1e6,
         (v2 - vdd) * 1e3, (v2 - v1) * 1e3 / math.log10(m["il_pk"] / 1e-6),
         E["typ"]["op"]["MN1_vth"] + abs(E["typ"]["op"]["MP1_vth"]), bestr["eff_pct"]))
    return "\n".join(L)


def kit_checks():
    """Kit DRC and LVS of the issue-13 cells alone, as the sign-off set checks them."""
    sys.path.insert(0, os.path.join(P.ROOT, "flow", "signoff"))
    import kit  # noqa: E402
    d = "/tmp/pcg_report_kit"
    out = {}
    for cell in ("pcg_drv_hv", "pcg_start", "pcg_x2_hv"):
        p, _ = sh([os.path.join(P.ROOT, "target", "release", "etchphase"), "cell", cell, "--out", d])
        if p.returncode:
            sys.exit("etchphase cell %s: %s" % (cell, p.stderr[-500:]))
        gds = os.path.join(d, cell + ".gds")
        counts, _ = kit.drc(gds, cell, os.path.join(d, "drc_" + cell))
        v, _ = kit.lvs(gds, os.path.join(d, cell + ".cdl"), cell, os.path.join(d, "lvs_" + cell))
        size = re.search(r"([0-9.]+ x [0-9.]+ um)", p.stdout)
        out[cell] = (sum(counts.values()), v, size.group(1) if size else "?")
    return out


def issue13_md(R, starts, hv_ops, eqs, kc):
    L = []
    w = L.append
    hv, lv = P.sizes("pcg_drv_hv"), P.sizes("pcg_drv")
    w("## pcg_drv_hv: the high-VT driver (issue 13)\n")
    w("The paper's high-VT lever (../shared/refs/%s lines 74-76 and 93: higher-threshold devices gave "
      "the higher efficiency and the better robustness) with the kit's thick-oxide sg13_hv_nmos / "
      "sg13_hv_pmos at VDD = 1.2 V (models `cornerMOShv.lib`). cdl/pcg_drv_hv.cdl: MN1 %.2f/%.2f um, "
      "MP1 %.2f/%.2f um, drawn as 16 and 100 fingers in a thick-oxide frame of the CMOS row generator "
      "(src/cells/cmos.rs: one ThickGateOx rectangle over the devices; TGO.a/TGO.c around them, TGO.b "
      "from the ties, TGO.e / 2 from every cell edge so two such cells side by side or mirrored across a "
      "rail keep TGO.e; NW.c1 / NW.d1 = 0.62 um and pSD.i1 / pSD.j1 = 0.40 um instead of the thin-oxide "
      "values; L = 0.45 um, Gat.a3). The kit's LVS tells the thick-oxide devices by ThickGateOx over the "
      "gate (lvs/rule_decks/general_derivations.lvs: ngate_hv = ngate and thickgateox_drw), Magic's "
      "extraction does too (flow/extract --check: every finger sg13_hv).\n"
      % (PAPER, hv["MN1"][0], hv["MN1"][1], hv["MP1"][0], hv["MP1"][1]))
    w(table(["cell", "size", "kit DRC (alone, all rules, no density)", "kit LVS"],
            [[c, kc[c][2], "%d violations" % kc[c][0], kc[c][1]] for c in kc]))
    w("\nThe planted fault (tests/cases/generator/drv_hv_thick_oxide_removed.toml: ThickGateOx removed, "
      "so the same gates are sg13_lv) must not match in the kit's LVS (tests/checks/generator.py).\n")
    w("Both drivers at the ring's DC point (IN = OUT, Re to VSS; the Eq. (2) operating point):\n")
    rows = []
    for c in P.CORNERS:
        for name, op in (("pcg_drv", eqs[c][1]["op"]), ("pcg_drv_hv", hv_ops[c])):
            g = P.eq2(P.LIND, P.CE, P.RE, op["rds"], op["gm"])
            rows.append([c, name, "%.3f / %.3f" % (op["MN1_vth"], abs(op["MP1_vth"])),
                         "%.3f" % (op["MN1_vth"] + abs(op["MP1_vth"])), "%.3f" % op["vm"],
                         "%.3g" % (op["MN1_ids"] * 1e6), "%.1f" % (op["cgg"] * 1e15), "%.2f" % g[2]])
    w(table(["corner", "driver", "Vt n / p (V)", "Vtn + |Vtp| (V)", "V(OUT) (V)", "through-current (uA)",
             "input cgg (fF)", "Eq. (1) gain"], rows))
    w("")
    w("### Ring metrics beside pcg_drv (pcg_clamp_ref, references VDD - %.2f / %.2f V, the bench above)\n"
      % (P.REF_DP, P.REF_DN))
    cols = [("ref/typ", "pcg_drv typ"), ("ref/slow", "pcg_drv slow"), ("hv ref/typ", "pcg_drv_hv typ"),
            ("hv ref/slow", "pcg_drv_hv slow")]
    rows = []
    def row(name, f):
        rows.append([name] + [f(R[k]) for k, _ in cols])
    row("frequency (MHz)", lambda m: "%.3f" % (m["f"] / 1e6))
    row("efficiency (paper's definition)", lambda m: pct(m["eff"]))
    row("efficiency, no credit for energy returned to a reference", lambda m: pct(m["eff_cons"]))
    row("phase error (deg)", lambda m: "%.1f" % m["phase_err"])
    row("lag PC(k) -> PC(k+1) (deg)", lambda m: "%.1f..%.1f" % (m["lag_min"], m["lag_max"]))
    row("swing min..max (V)", lambda m: "%.3f..%.3f" % (m["vmin"], m["vmax"]))
    row("peak inductor current (uA)", lambda m: "%.1f" % (m["il_pk"] * 1e6))
    row("power: loads / supply (uW)", lambda m: "%.2f / %.2f" % (m["p_load"] * 1e6, m["p_sup"] * 1e6))
    row("loss: drivers / clamps (uW)", lambda m: "%.2f / %.2f" % (m["p_drv"] * 1e6, m["p_clamp"] * 1e6))
    for lab, f in (("extracted cells: frequency (MHz)", lambda m: "%.3f" % (m["f"] / 1e6)),
                   ("extracted cells: efficiency", lambda m: pct(m["eff"])),
                   ("extracted cells: phase error (deg)", lambda m: "%.1f" % m["phase_err"]),
                   ("extracted cells: swing (V)", lambda m: "%.3f..%.3f" % (m["vmin"], m["vmax"])),
                   ("extracted cells: phase order", lambda m: "ok" if m["order_ok"] else "WRONG")):
        rows.append([lab] + [f(R["ext " + k]) for k, _ in cols])
    w(table([""] + [c[1] for c in cols], rows))
    a, b = R["ref/typ"], R["hv ref/typ"]
    g = R["hv gs/typ"]
    w("\nAt typ the hv driver loses %.2f uW in its channels against %.2f uW for pcg_drv (no crossover "
      "current: Vtn + |Vtp| is about VDD), but its larger input capacitance lowers the frequency and "
      "the clamps take %.2f uW against %.2f uW: %s against %s, %+.1f %%-points. It is the paper's lever "
      "reproduced in this kit, not the paper's figure (82.3 %% with VT = 0.9 V at 1.8 V, line 87): the "
      "overdriven tank and its clamps still decide (What limits the efficiency, above). With the gs "
      "clamps the hv ring measured %s and %.3f..%.3f V at typ.\n"
      % (b["p_drv"] * 1e6, a["p_drv"] * 1e6, b["p_clamp"] * 1e6, a["p_clamp"] * 1e6, pct(b["eff"]),
         pct(a["eff"]), 100 * (b["eff"] - a["eff"]), pct(g["eff"]), g["vmin"], g["vmax"]))
    w("![four phases, pcg_drv_hv with ref clamps, typ](generator-phases-hv.png)\n")
    w(hv_sweep_md())

    w("## Start-up from a supply ramp: pcg_start (issue 13)\n")
    w("Every DC-coupled ring above latches when its supply ramps up (0 1 0 1 or 1 0 1 0 on PC0..PC3) "
      "and never oscillates: the latch is a stable state, and the `.ic` start is the latch with one "
      "line flipped and no inductor current. pcg_start (cdl/pcg_start.cdl, one cell on PC0) makes "
      "that state: an RC timer (a 100-finger PMOS series stack into a 0.6 pF NMOS capacitor) holds PC0 "
      "at VSS through the ramp, which picks the latch 0 1 0 1 without any fight (no inductor current "
      "builds); at the end of the hold a NAND of the timer's edge and its delayed copy pulls PC0 to "
      "VDD for 5 to 13 ns, and the ring runs as from the `.ic`. With ideal hold and kick signals every "
      "kick from 2 to 60 ns started both drivers at every corner, so the pulse is not critical. "
      "After the start the cell is static (leakage only).\n")
    w("Bench (flow/pcg/check_start.py): VDD ramps 0 -> VDD in 1 us, no `.ic`, no `uic`; the references "
      "of pcg_clamp_ref follow the ramp as ideal dividers; the paper's load and 1 mH; typ, slow and fast "
      "(mos_ff, 1.32 V, -40 C); 5 us. Start-up time: from the ramp's start until every cycle of every "
      "phase spans 90 % of its final swing. Order: every rising edge of PC(k+1) 90 +- 45 degrees after "
      "PC(k)'s, in every period from the start-up time on. Swing: over the whole run after the ramp "
      "(the start included) and over the last 10 periods; limit -0.3 V .. VDD + 0.3 V (the PFAL cells' "
      "junctions). A ring that latches fails.\n")
    rows = []
    for d in list(P.DRIVERS) + ["pcg_x2_hv"]:
        for c in P.ALL_CORNERS:
            key = "%s/%s" % (d, c)
            vdd = P.ALL_CORNERS[c][1]
            r = [d, c, "%.2f" % vdd]
            for src in ("cdl", "extracted"):
                m = starts[src][0].get(key)
                if not m or not m["osc"]:
                    r += ["latched", "-", "-", "-"]
                    continue
                r += ["%.2f" % (m["t_start"] * 1e6), "%.1f..%.1f" % tuple(m["lags_all"][:2]),
                      "%.3f..%.3f" % (m["vmin_ramp"], m["vmax_ramp"]), "%.3f..%.3f" % (m["vmin"], m["vmax"])]
            na = starts["noaid"][0].get(key)
            r.append("does not start" if na and not na["osc"] else "RUNS" if na else "?")
            rows.append(r)
    w("pcg_x2_hv: the two-phase generator below (2.2 mH, Q_L = 40, pads), lags = PB after PA, 180 wanted.\n")
    w(table(["generator", "corner", "VDD (V)", "start (us)", "lags (deg)", "swing after ramp (V)",
             "swing steady (V)", "extr. start (us)", "extr. lags (deg)", "extr. swing after ramp (V)",
             "extr. swing steady (V)", "without pcg_start"], rows))
    w("\n%s (CDL); %s (extracted: every pcg cell as Magic extracts it); without pcg_start: %s.\n"
      % (starts["cdl"][1], starts["extracted"][1], starts["noaid"][1]))
    w("![start from a 1 us supply ramp, pcg_drv_hv, typ](generator-start-hv.png)\n")
    w("The phases from t = 0 (x in us): the supply ramps for 1 us with PC0 held at VSS (the latch 0 1 0 1 "
      "follows the ramp), the hold ends and the kick flips PC0, and the ring runs.\n")
    rows = []
    for d in P.DRIVERS:
        for c in P.CORNERS:
            a_ = R[("%s/%s" % ("ref", c)) if d == "pcg_drv" else "hv ref/%s" % c]
            b_ = R["settled %s/%s" % (d, c)]
            rows.append([d, c, pct(a_["eff"]), pct(b_["eff"]), "%.2f / %.2f" % (a_["p_sup"] * 1e6, b_["p_sup"] * 1e6),
                         "%.3f..%.3f" % (b_["vmin"], b_["vmax"])])
    w("What the cell costs once the ring runs: the `.ic` bench (10 us) with pcg_start on PC0. The cell "
      "starts with every node at 0, so it runs its own timer: it holds PC0 low (the ring latches), "
      "kicks it at about 1.5 us and the ring restarts; the window, the last 10 periods, comes after, "
      "with the cell in its final state. The efficiency counts the references' net energy as above.\n")
    w(table(["driver", "corner", "efficiency without", "with pcg_start", "supply power without / with (uW)",
             "swing with (V)"], rows))
    w("\nLimits, plainly: the timer is an RC started by the ramp, so pcg_start is made for ramps of "
      "about 1 us (a ramp much slower than the timer lets X follow VDD and the hold ends before the "
      "supply is up); it is not a supply-level detector, and it does not restart a ring that stops "
      "later. The chain of reports/chain.md (src/chain.rs) uses pcg_clamp_gs and no pcg_start: that "
      "generator does not meet the swing limit (gs swing in the tables above) and would latch on "
      "silicon; the shipped generators are pcg_drv or pcg_drv_hv with pcg_clamp_ref and pcg_start.\n")
    w(lc_md())
    w(q4_md(starts))
    return "\n".join(L)


def lc_md():
    """The LC generators with real parts (flow/pcg/sweep_lc.py, reports/generator-lc-sweep.csv)."""
    path = os.path.join(REP, "generator-lc-sweep.csv")
    rows = list(csv.DictReader(open(path)))
    L = []
    w = L.append
    w("## LC generators with real parts, drive set by the load (issue 13: exploration)\n")
    w("`python3 flow/pcg/sweep_lc.py` (reports/generator-lc-sweep.csv, %d points): every supply from the "
      "one VDD (these generators need no other rail, bias or reference), the inductor with its ESR "
      "(2 pi f0 L / Q_L, Q_L = 40 and 200), 0.5 pF of pad on each node the inductor reaches, E6 inductor "
      "values (1, 2.2, 4.7 mH; their self-resonance is not modelled), the paper's load on each phase, "
      "pcg_start on the first phase, start from a 1 us supply ramp (no .ic), 15 us, efficiency over the "
      "last 10 periods. The families as schematic netlists written by the script; the drawn pcg_x2_hv "
      "from its CDL and as Magic extracts it (pcg_start too).\n"
      % len(rows))
    w("- X2, two-phase: one inductor between PA and PB, a cross-coupled CMOS inverter pair between "
      "them. The pair switches each line to a rail only when the line is already near it, and the "
      "swing is the rails: the drive follows the load without a window or a reference. Its best "
      "form is drawn as pcg_x2_hv (cdl/pcg_x2_hv.cdl: hv 0.41/0.59 um, each device two series 0.45 um "
      "fingers; 6.72 x 3.78 um, kit DRC/LVS in the table above); rows \"pcg_x2_hv\" run that CDL or its "
      "Magic extraction.\n"
      "- Q4, four-phase: two X2 tanks (PC0-PC2, PC1-PC3) locked in quadrature by four coupling "
      "inverters (k times the pair's width); with k = 0.25 the quadrature came out the wrong way round "
      "(PC1 leading PC0, lag 270 degrees), with k = 0.5 the right way.\n")
    s1 = [r for r in rows if r["stage"] == "S1"]
    keys = sorted({(r["L_mH"], r["Q_L"]) for r in s1}, key=lambda x: (float(x[0]), int(x[1])))
    devs = []
    for r in s1:
        d = (r["dev"], r["wn_um"], r["wp_um"], r["l_um"])
        if d not in devs:
            devs.append(d)
    cell = {}
    for r in s1:
        cell[((r["dev"], r["wn_um"], r["wp_um"], r["l_um"]), (r["L_mH"], r["Q_L"]))] = (
            "%s %% (%s MHz)" % (r["eff_pct"], r["f_MHz"]) if r["osc"] == "1" else "no osc.")
    w("X2 at typ, efficiency (frequency):\n")
    w(table(["pair (nMOS / pMOS W, L um)"] + ["%s mH, Q_L %s" % k for k in keys],
            [["%s %s / %s, %s" % d] + [cell.get((d, k), "") for k in keys] for d in devs]))
    w("\nThe best X2 points at slow and fast, pcg_x2_hv with 2.2 mH at slow and fast and extracted, and Q4:\n")
    w(table(["point", "eff %", "f (MHz)", "swing (V)", "lag (deg)", "start (us)", "P load / supply (uW)"],
            [[r["id"], r["eff_pct"] or "-", r["f_MHz"] or "-",
              "%s..%s" % (r["vmin_V"], r["vmax_V"]) if r["osc"] == "1" else "no osc.", r["lag_deg"] or "-",
              r["t_start_us"] or "-", "%s / %s" % (r["p_load_uW"], r["p_sup_uW"]) if r["osc"] == "1" else "-"]
             for r in rows if r["stage"] in ("S2", "S3", "S4")]))
    ok = [r for r in s1 if r["osc"] == "1" and r["order_ok"] == "1" and r["swing_ok"] == "1"]
    b = max(ok, key=lambda r: float(r["eff_pct"])) if ok else None
    q4 = [r for r in rows if r["family"] == "Q4" and r["osc"] == "1"]
    w("\n%s Q4 %s: its coupling inverters were far stronger than a lock needs (next section, where "
      "the four-phase generator pcg_q4_hv, two X2-like tanks locked through their gates, replaces it).\n"
      "X2 itself is **two-phase**: it suits the two-phase PFAL cells of the next-release issue; the "
      "four-phase library and chain take pcg_q4_hv (next section). No generator here reaches the "
      "paper's 76 %% with MOS devices.\n"
      % ("Best X2 at typ (swing within -0.3 .. VDD + 0.3 V): %s, %s %%, %s..%s V." % (b["id"], b["eff_pct"], b["vmin_V"], b["vmax_V"])
         if b else "No X2 point met the swing limit.",
         "reached %s %% at best (%s)" % (max(q4, key=lambda r: float(r["eff_pct"]))["eff_pct"],
                                        max(q4, key=lambda r: float(r["eff_pct"]))["id"]) if q4 else "did not oscillate"))
    return "\n".join(L)


def q4_md(starts=None):
    """The four-phase generator matched to the load (flow/pcg/sweep_q4.py, reports/generator-q4-sweep.csv;
    starts: check_start.py's JSON of the CDL run, the run without pcg_start and the planted fault, if run)."""
    rows = list(csv.DictReader(open(os.path.join(REP, "generator-q4-sweep.csv"))))
    by = {r["id"]: r for r in rows}
    L = []
    w = L.append

    def st(*s):
        return [r for r in rows if r["stage"] in s]

    def eff(r):
        return "%s %%" % r["eff_pct"] if r["osc"] == "1" else "no osc."

    def sw(r):
        return "%s..%s" % (r["vmin_V"], r["vmax_V"]) if r["osc"] == "1" else "-"
    w("## Four-phase generator matched to the load, from one VDD (issue 13 item 2): pcg_q4_hv\n")
    w("`python3 flow/pcg/sweep_q4.py` (reports/generator-q4-sweep.csv, %d points; ~%.0f min of ngspice "
      "with 3 processes on the shared machine): the LC section's bench (flow/pcg/sweep_lc.py) with four "
      "lines: the inductors' ESR at Q_L = 40 and 200, E6 values, 0.5 pF of pad on every line, the paper's "
      "load (Re 2 MOhm, Ce 500 fF) or the chain's (Re 2.5 MOhm, Ce 350 fF) on each phase, pcg_start on "
      "PC0, a 1 us supply ramp (no .ic, no uic), 20 us, efficiency as the paper defines it (line 70) over "
      "the last 10 periods, every supply and bias from VDD (no other source in the deck). Order: PC(k+1) "
      "90 +- 45 degrees after PC(k) for every k over those periods; lock time: from when PC1 follows PC0 "
      "by 90 +- 45 degrees for good. Passives are the kit's rhigh and cap_cmim models (cornerRES/cornerCAP: "
      "typ; slow with wcs, fast with bcs) unless a row says ideal. Loss split: P_ESR from the inductor "
      "currents; P_active = supply - loads - ESR (the inverters, the gate networks, pcg_start).\n"
      % (len(rows), sum(float(r["sim_s"] or 0) for r in rows) / 3 / 60))
    w("Four phases are two complementary pairs (PC2 = not PC0, PC3 = not PC1), so two differential tanks "
      "like pcg_x2_hv's (one from PC0 to PC2, one from PC1 to PC3) carry them, and all the design has to "
      "add is a lock that puts the tanks 90 degrees apart, the right way round, for much less than the "
      "load's own power (about 1 uW on the paper's load: each line's AC current into Re is ~0.3 uA, while "
      "the tank current is V w C ~ 25 uA). The families (sweep_q4.py docstring) differ only in that lock.\n")
    w("### What each candidate measured (typ, paper's load, 2.2 mH, Q_L 40, pcg_start)\n")
    verdict = {
        "Q4": "coupling inverters: every one is a path from a rail to a line; at the pair's channel (k 0.5, "
              "0.45 um) it carries tens of uA with the line far from the rail",
        "QT": "the shared sources do not lock quadrature: the tanks stay in phase (0/360 deg) or drift",
        "QS": "the stacks pass energy from one tank to the other and back (the amplitudes beat); no lock",
        "QM": "the capacitors pull the self-oscillating slave towards 0/180 deg, not 90: drifts",
        "QRC": "",
    }
    out = []
    for r in st("S0"):
        why = verdict.get(r["family"], "")
        if r["family"] == "Q4" and r["coupling"].endswith("ksign+1") and "kl20" in r["coupling"].replace(" ", ""):
            why = "as the ksign -1 row, but the other neighbour: locks the wrong way round (PC1 leads)"
        elif r["family"] == "Q4" and float(r["coupling"].split()[1][2:]) > 1:
            why = "weak coupling (long channel): the lock costs less the weaker it is; locks the right way"
        elif r["family"] == "QRC":
            why = "the lead network at the gates (below): no coupling current; %s passives" % r["passives"]
        out.append([r["family"], r["coupling"], "%s/%s/%s" % (r["wn_um"], r["wp_um"], r["l_um"]), r["start"], eff(r),
                    r["f_MHz"] or "-", r["lag_deg"] or "-", sw(r), why])
    w(table(["family", "coupling", "inverters n/p/L (um)", "start", "efficiency", "f (MHz)",
             "lags, last 10 periods (deg)", "swing (V)", "why"], out))
    w("\nWhy Q4's coupling inverters cost so much: an inverter whose input is a full-swing neighbour "
      "switches its output current while its own line is at a crest or a trough (quadrature), so its "
      "channel carries the coupling current across up to VDD. At k = 0.5 and 0.45 um channels that current "
      "is tens of uA against the load's ~0.3 uA per line (and it drags the frequency from 4.7 to 3.3 MHz). "
      "The same inverters with 2..20 um channels measured %s: the cost falls with the coupling strength, and "
      "at 20 um the lock is nearly free. It is cheap because the tanks are equal in the simulation; how "
      "strong a lock must be is set by how far apart the tanks are tuned (robustness below).\n"
      % ", ".join("%s %s %%" % (r["coupling"].split()[1], r["eff_pct"]) for r in st("S0")
                  if r["family"] == "Q4" and r["coupling"].endswith("-1")))
    w("### pcg_q4_hv: the lead network at the gates (QRC)\n")
    w("cdl/pcg_q4_hv.cdl: line k is driven by one hv inverter (0.30/0.45 um, 0.90 um of channel drawn as two "
      "series fingers of 0.45 um) from gate node "
      "Gk; RBk (rhigh, ~150 kOhm) joins Gk to the opposite line PC(k+2), so each tank is a cross-coupled "
      "pair as in pcg_x2_hv (the drive follows the load; the swing is the rails); CQk (cap_cmim, ~10 fF) "
      "feeds PC(k+3) into Gk, where RBk turns it into a 90 degree lead of b = 2 pi f CQ RB ~ 0.045. In the "
      "wanted rotation PC(k+3) leads PC(k) by 90 degrees, so its lead is in phase with PC(k+2): it adds "
      "to the drive; in the reverse rotation it subtracts. No current path is added from a rail to a "
      "line, so the lock costs only the retiming of the pairs' own current. One pcg_start on PC0 starts "
      "tank A; tank B starts from A through CQ, already in the wanted rotation. MDHk/MDKk on PC1..PC3 "
      "copy pcg_start's output devices (held off), so that every line carries the same parasitic load: "
      "%s.\n" % "; ".join(
          "%s without them %s deg, with them %s deg (40 us)" % (r["corner"], r["lag_deg"], (
              [b["lag_deg"] for b in rows if b["stage"] == "S8" and b["corner"] == r["corner"]] or ["-"])[0])
          for r in rows if r["stage"] == "S10" and r["osc"] == "1"))
    w("Sizes at typ (S1; paper's load, 2.2 mH, Q_L 40, kit passives; here each inverter device is one gate of the "
      "channel length given, where the cell draws its 0.90 um as two series fingers of 0.45 um: %s):\n" % (
          "; ".join("%s %% with one gate (S1), %s %% with the fingers (the cell, S3)" % (a["eff_pct"], b["eff_pct"])
                    for a in st("S1") for b in st("S3")
                    if a["coupling"] == "RB 150k CQ 10f" and (a["wn_um"], a["l_um"], a["corner"]) == ("0.3", "0.9", "typ")
                    and (b["corner"], b["L_mH"], b["Q_L"]) == ("typ", "2.2", "40") and a["osc"] == b["osc"] == "1")
          or "the cell's figures below"))
    w(table(["inverters n/p/L (um)", "RB, CQ", "efficiency", "lags (deg)", "swing (V)", "lock (us)",
             "P load / ESR / active (uW)"],
            [["%s/%s/%s" % (r["wn_um"], r["wp_um"], r["l_um"]), r["coupling"], eff(r) + ("" if r["corner"] == "typ" else " (%s)" % r["corner"]),
              r["lag_deg"] or "-", sw(r), r["t_lock_us"] or "-",
              "%s / %s / %s" % (r["p_load_uW"], r["p_esr_uW"], r["p_active_uW"]) if r["osc"] == "1" else "-"]
             for r in st("S1")]))
    w("\npcg_q4_hv as drawn in its CDL (S3), paper's load, every corner (slow: mos_ss 1.08 V 125 C with "
      "res/cap wcs; fast: mos_ff 1.32 V -40 C with bcs):\n")
    out = []
    for r in st("S3", "S8"):
        out.append([r["corner"], r["L_mH"], r["Q_L"], "40" if r["stage"] == "S8" else "20", eff(r), r["f_MHz"] or "-",
                    sw(r), r["lag_deg"] or "-", r["lag_end_deg"] or "-", r["t_lock_us"] or "-",
                    "%s / %s / %s / %s" % (r["p_load_uW"], r["p_esr_uW"], r["p_active_uW"], r["p_sup_uW"]) if r["osc"] == "1" else "-"])
    w(table(["corner", "L (mH)", "Q_L", "run (us)", "efficiency", "f (MHz)", "swing (V)", "lags, last 10 periods (deg)",
             "PC0->PC1 last (deg)", "lock (us)", "P load / ESR / active / supply (uW)"], out))
    w("\nOn the chain's load (S4: Re 2.5 MOhm, Ce 350 fF per phase, 1 mH; S7: the same with the chain's "
      "unequal phases, Ce in the extracted 32-stage chain's proportions):\n")
    w(table(["corner", "Q_L", "Ce per line (fF)", "efficiency", "f (MHz)", "swing (V)", "lags (deg)", "lock (us)",
             "P load / ESR / active (uW)"],
            [[r["corner"], r["Q_L"], r["ce_fF"], eff(r), r["f_MHz"] or "-", sw(r), r["lag_deg"] or "-", r["t_lock_us"] or "-",
              "%s / %s / %s" % (r["p_load_uW"], r["p_esr_uW"], r["p_active_uW"]) if r["osc"] == "1" else "-"]
             for r in st("S4", "S7")]))
    w("\nConverged options (S5 against the same point in S3/S4): reltol and the maximum step halved "
      "(1e-3 -> 5e-4, 1 ns -> 0.5 ns):\n")
    out = []
    for r in st("S5"):
        base = [b for b in rows if b["stage"] in ("S3", "S4") and b["corner"] == r["corner"] and b["L_mH"] == r["L_mH"]
                and b["Q_L"] == r["Q_L"] and b["load"] == r["load"]]
        if base and base[0]["osc"] == "1" and r["osc"] == "1":
            b = base[0]
            d = 100 * (float(r["eff_pct"]) - float(b["eff_pct"])) / float(b["eff_pct"])
            out.append([r["load"], r["L_mH"], r["Q_L"], b["eff_pct"] + " %", r["eff_pct"] + " %", "%+.2f %%" % d,
                        "%s / %s" % (b["f_MHz"], r["f_MHz"])])
    w(table(["load", "L (mH)", "Q_L", "efficiency, default", "halved", "relative move", "f (MHz)"], out))
    w("\nRobustness (S2): tank B's inductor off tank A's, and the reverse rotation as the initial state:\n")
    w(table(["point", "LB / LA", "efficiency", "lags, last 10 periods (deg)", "PC0->PC1 last (deg)", "lock (us)"],
            [[r["coupling"] + (" (reverse rotation at t = 0, %s us)" % ("40") if "reverse" in r["start"] else ""),
              r["LB_over_LA"], eff(r), r["lag_deg"] or "-", r["lag_end_deg"] or "-", r["t_lock_us"] or "never"]
             for r in st("S2")]))
    s6 = st("S6")
    if s6:
        w("\nCandidate (a), parallel tanks (S6): every line its own 1 mH to one mid node (20 pF) whose DC settles "
          "at the lines' mean, the same gates: %s.\n" % "; ".join(
              "Q_L %s: %s, %s MHz, lags %s deg, swing %s V, P load / ESR / active %s / %s / %s uW" % (
                  r["Q_L"], eff(r), r["f_MHz"], r["lag_deg"], sw(r), r["p_load_uW"], r["p_esr_uW"], r["p_active_uW"])
              for r in s6 if r["osc"] == "1"))
    if starts:
        w("\nStart from a 1 us supply ramp (flow/pcg/check_start.py, pcg_q4_hv with pcg_start on PC0, two "
          "2.2 mH at Q_L 40, pads, paper's load, 15 us): order checked in every period of the last 5 us for "
          "every k.\n")
        out = []
        for c in P.ALL_CORNERS:
            m = starts["cdl"][0].get("pcg_q4_hv/%s" % c)
            na = starts["noaid"][0].get("pcg_q4_hv/%s" % c) if "noaid" in starts else None
            fa = starts["q4fault"][0].get("pcg_q4_hv/%s" % c) if "q4fault" in starts else None
            if not m:
                continue
            out.append([c, *start_cells(m), "does not start" if na and not na["osc"] else "RUNS" if na else "-",
                        fault_lags(fa)])
        w(table(["corner", "start (us)", "lock (us)", "lags, last 5 us (deg)", "swing after the ramp (V)",
                 "without pcg_start", "planted fault: lags, last 5 us (deg)"], out))
        w("\n%s%s%s\n" % (starts["cdl"][1], "; without pcg_start: " + starts["noaid"][1] if "noaid" in starts else "",
                          "; planted fault (tests/cases/generator/q4_lead_on_lagging_line.toml, CQk on PC(k+1)): "
                          + starts["q4fault"][1] if "q4fault" in starts else ""))
    w("\n" + drawn_md(rows, starts or {}))
    def g(stage, corner="typ", L_="2.2", Q="40", load="paper"):
        hit = [r for r in rows if r["stage"] == stage and r["corner"] == corner and r["L_mH"] == L_ and
               r["Q_L"] == Q and r["load"] == load and r["dev"] == "cell" and r["LB_over_LA"] == "1"]
        return hit[0] if hit and hit[0]["osc"] == "1" else None
    t40, t200, s40, f40 = g("S3"), g("S3", Q="200"), g("S3", "slow"), g("S3", "fast")
    p1, p1h = g("S3", L_="1"), g("S3", L_="1", Q="200")
    c40, c200 = g("S4", L_="1", load="chain"), g("S4", L_="1", Q="200", load="chain")
    w("### What it reaches, what limits it\n")
    if t40 and t200 and s40 and f40 and p1 and p1h and c40 and c200:
        w("- From VDD alone with real parts, pcg_q4_hv reaches %s %% (Q_L 40) and %s %% (Q_L 200) at typ with "
          "2.2 mH (%s MHz); at the paper's frequency (1 mH, %s MHz) %s %% and %s %%; on the chain's load "
          "(1 mH, %s MHz) %s %% and %s %%. The ring generator measured 11.0 %% on the paper's load (pcg_drv_hv, "
          "ideal 1 mH, ideal references, above) and 2.24 %% in the 32-stage chain system (reports/chain.md); the "
          "paper reports 76 %% with MOS devices at 1.8 V (line 97). The four lines stay within %s..%s V at typ "
          "(the limit is -0.3 V .. VDD + 0.3 V at every corner; tables above).\n"
          % (t40["eff_pct"], t200["eff_pct"], t40["f_MHz"], p1["f_MHz"], p1["eff_pct"], p1h["eff_pct"], c40["f_MHz"],
             c40["eff_pct"], c200["eff_pct"], t40["vmin_V"], t40["vmax_V"]))
        w("- Where the energy goes (typ, 2.2 mH, Q_L 40): loads %s uW, inductor ESR %s uW, the active part %s uW "
          "(supply %s uW). The ESR share is the inductor's: Q_L 200 cuts it to %s uW. The active part is the "
          "inverters' channels while they pull a line the last stretch to a rail, their crossover, the gate "
          "networks and pcg_start's leakage. At fast (mos_ff, 1.32 V) Vtn + |Vtp| of the hv devices falls below "
          "VDD, both devices of an inverter conduct around mid-swing and the active part grows to %s uW: %s %%. "
          "At slow (1.08 V, 125 C) the weak inverters no longer pull the lines to the rails: the swing tops at "
          "%s V (VDD 1.08 V), the load takes less, and the efficiency reads %s %%; with Q_L 200 the swing "
          "reaches %s V.\n"
          % (t40["p_load_uW"], t40["p_esr_uW"], t40["p_active_uW"], t40["p_sup_uW"], t200["p_esr_uW"],
             f40["p_active_uW"], f40["eff_pct"], s40["vmax_V"], s40["eff_pct"],
             (g("S3", "slow", Q="200") or {}).get("vmax_V", "-")))
    s8 = [r for r in rows if r["stage"] == "S8" and r["osc"] == "1" and r.get("e_startup_pJ")]
    if s8:
        w("- Fixed costs: every bias of pcg_q4_hv is its own lines (no reference, no bias current); pcg_start "
          "and the gate networks are inside the supply figures above. The start itself costs once, beyond the "
          "steady power over the same 40 us from t = 0 (S8): %s.\n" % ", ".join(
              "%s pJ at %s (%.1f us of running)" % (r["e_startup_pJ"], r["corner"],
                                                    float(r["e_startup_pJ"]) / float(r["p_sup_uW"]))
              for r in s8))
    s2 = [r for r in rows if r["stage"] in ("S2", "S9") and r["LB_over_LA"] != "1" and r["osc"] == "1"]
    held = lambda r: r["order_ok"] == "1"
    w("- The lock is weak because it is cheap, and that is its limit. With equal parts the tanks settle "
      "90 degrees apart (the lags above); with tank B's inductor off tank A's (S2, S9): %s. The physics: "
      "to hold two tanks detuned by d = df/f in quadrature the lock must supply a reactive current of about "
      "2 d times the tank current (V w C ~ 25 uA here), 0.5 uA per line for d = 1 %%, more than the load's own "
      "current; the QRC lock only retimes the pairs' own current (about the loss current), and a lock "
      "strong enough for catalogue tolerances (E6 parts: +-5..20 %%) costs more than the load. Stronger "
      "locks measured: CQ 20 fF %s, CQ 40 fF %s. So the two tanks must be tuned to one frequency, not "
      "pulled: pcg_q4_trim (below, issue 22) adds capacitance to the faster tank. The chain's unequal phase loads alone (S7: tank A 693 fF of load, "
      "tank B 707 fF, against 1 pF of pads) move the lags to %s.\n"
      % ("; ".join("%s at LB/LA %s: %s (%s)" % (r["coupling"], r["LB_over_LA"], r["lag_deg"] + " deg",
                                               "within 90 +- 45" if held(r) else "outside 90 +- 45")
                   for r in s2),
         "; ".join("%s %% at equal parts" % r["eff_pct"] for r in rows if r["stage"] == "S1" and r["coupling"] == "RB 150k CQ 20f"
                   and r["wn_um"] == "0.3" and r["l_um"] == "0.9" and r["osc"] == "1"),
         "; ".join("%s %% at equal parts" % r["eff_pct"] for r in rows if r["stage"] == "S9" and r["LB_over_LA"] == "1"
                   and r["osc"] == "1"),
         ", ".join("%s deg at %s" % (r["lag_deg"], r["corner"]) for r in rows if r["stage"] == "S7" and r["osc"] == "1")))
    s6 = {r["Q_L"]: r for r in rows if r["stage"] == "S6" and r["osc"] == "1"}
    q4w = {r["coupling"]: r for r in rows if r["family"] == "Q4" and r["osc"] == "1" and r["LB_over_LA"] == "1"
           and r["stage"] == "S0"}
    s9 = {(r["coupling"], r["LB_over_LA"]): r for r in rows if r["stage"] == "S9" and r["osc"] == "1"}
    s1d = [r for r in st("S1") if r["coupling"] == "RB 150k CQ 10f" and r["osc"] == "1"
           and (r["wn_um"], r["l_um"], r["corner"]) == ("0.3", "0.9", "typ")]
    if "40" in s6 and s1d:
        w("- Candidate (a), parallel tanks, is the same circuit seen per line: a 1 mH from each line to a mid "
          "node works like the differential 2.2 mH (S6: %s %% at %s MHz, ESR %s uW, against %s %% at %s MHz, "
          "ESR %s uW with the same one-gate inverters, S1) and needs four inductors and a mid capacitor instead "
          "of two inductors.\n"
          % (s6["40"]["eff_pct"], s6["40"]["f_MHz"], s6["40"]["p_esr_uW"], s1d[0]["eff_pct"], s1d[0]["f_MHz"],
             s1d[0]["p_esr_uW"]))
    a_, b_ = q4w.get("k1 kl20 ksign-1"), s9.get(("k1 kl5 ksign-1", "1.02"))
    c_, d_ = s9.get(("RB 150k CQ 40f", "1.02")), s9.get(("RB 150k CQ 40f", "1"))
    e_ = q4w.get("k1 kl5 ksign-1")
    if a_ and b_ and c_ and d_ and e_:
        w("- Weak Q4 (coupling inverters with 20 um channels) measured %s %% with equal parts, about a point above "
          "QRC, and also turned from the reverse rotation (S2). Its lock is a rail-to-line current, QRC's is not: "
          "with tank B 2 %% off, weak Q4 held the lags within %s deg only with 5 um channels (%s %% with equal "
          "parts), QRC within %s deg with CQ 40 fF (%s %%). pcg_q4_hv is QRC.\n"
          % (a_["eff_pct"], b_["lag_deg"], e_["eff_pct"], c_["lag_deg"], d_["eff_pct"]))
    w("- Not done: %sthe chain system with it (energy per bit per stage from VDD); the inductors' "
      "self-resonance only as a parallel capacitance (below).\n"
      % ("" if st("S11") else "the extracted pcg_q4_hv's figures (drawn: CDL against extracted, above), "))
    if os.path.isfile(os.path.join(REP, "generator-q4-trim.csv")):
        w(trim_md())
    return "\n".join(L)


def old_rule(by):
    """Conditions locked at s = 0 whose second code was FIRST steps on (searched before NEAR was the rule)."""
    out = []
    for n, rs in by.items():
        z = [r for r in rs if r["role"] == "search" and r["s"] == "0" and r["locked"] == "1"]
        if z and any(r["role"] == "search" and r["s"] in (str(T.FIRST), str(-T.FIRST)) for r in rs):
            out.append(n)
    return (" Searched before the rule for tanks locked at s = 0 was set (second code %d steps on, one run more "
            "than the rule; the code is kept the same way): %s." % (T.FIRST, ", ".join(sorted(out)))) if out else ""


def trim_md():
    """Quadrature with catalogue inductors (issue 22): flow/pcg/trim_q4.py, reports/generator-q4-trim.csv."""
    rows = list(csv.DictReader(open(os.path.join(REP, "generator-q4-trim.csv"))))
    q4 = {r["id"]: r for r in csv.DictReader(open(os.path.join(REP, "generator-q4-sweep.csv")))}
    by = {}
    for r in rows:
        by.setdefault(r["point"], []).append(r)
    L = []
    w = L.append

    def role(name, rl, s=None):
        out = [r for r in by.get(name, []) if r["role"] == rl and (s is None or r["s"] == str(s))]
        return out[0] if out else None

    def lags(r):
        if r is None:
            return "-"
        if r["osc"] != "1":
            return "no oscillation (%s us)" % r["tstop_us"]
        return "%s%s" % (r["lag_deg"], "" if r["locked"] == "1" else " (not locked: f_A %s, f_B %s MHz)" % (r["f_a_MHz"], r["f_b_MHz"]))
    sim = sum(float(r["sim_s"] or 0) for r in rows)
    w("\n### Quadrature with catalogue inductors: pcg_q4_trim (issue 22)\n")
    w("`python3 flow/pcg/trim_q4.py` (`make q4-trim`; reports/generator-q4-trim.csv, %d runs, %.0f CPU-min of ngspice): "
      "the bench above (pcg_q4_hv and pcg_start from their CDL, two 2.2 mH at Q_L 40, 0.5 pF of pad per line, the "
      "paper's load, a 1 us ramp) with tank B's inductor LB/LA times tank A's (its ESR scaled with sqrt(LB/LA)), "
      "CPAR across each inductor (its own parallel capacitance, the same on both parts; then the ESR is the one "
      "of Q_L 40 at the frequency the tank runs at, so that only the capacitance changes), and one pcg_q4_trim "
      "(cdl/pcg_q4_trim.cdl) on each tank (with CPAR more cores and trims: below). The gate: every lag PC(k) -> PC(k+1), k = 0..3, over the last 10 "
      "periods within 90 +- %g degrees.\n" % (len(rows), sim / 60, T.LAG_TOL))
    w("What holds two tanks of catalogue parts 90 degrees apart, and why the others lost:\n")
    w("- A stronger lock (the QRC lead or coupling inverters, above): it pulls detuned tanks by a current of about "
      "2 d times the tank current, paid as loss; measured, CQ 40 fF held 2 % at 34 % efficiency and let 5 % go. "
      "LB/LA 0.90..1.10 detunes the tanks by up to 5 % in frequency.")
    w("- A reactive (lossless) lock: coupling capacitors between the tanks' lines or a coupled-inductor pair on the "
      "board. The two tank modes (PC0-PC2 and PC1-PC3 differential) of a lossless reciprocal network obey "
      "w^2 x = K x with K real and symmetric (K = [[wA^2, k], [k, wB^2]] in the modes' coordinates, k the "
      "coupling): its eigenvectors are real, so each normal mode has the two tanks in phase or in antiphase, "
      "0 or 180 degrees, never 90; the coupling only splits the two modes further apart (sqrt((wA^2 - wB^2)^2 + "
      "4 k^2)). A 90 degree rotation needs the two modes degenerate and a non-reciprocal or lossy element to "
      "pick the rotation. Measured: the QM family (capacitors PC0-PC3, PC2-PC1, above) pulled the tanks "
      "towards 0/180 degrees and drifted.")
    det, nocap = role("typ-paper-lb1.00-cp0", "detector"), role("typ-paper-lb1.00-cp0", "nocap")
    if det and nocap and det["osc"] == "1" and nocap["osc"] == "1":
        dp = float(det["p_sup_uW"]) - float(nocap["p_sup_uW"])
        w("- A tuning loop (a phase detector on PC0/PC1 steering a varactor or a switched bank on tank B): its "
          "detector must square the lines, and a CMOS inverter on a 4.7 MHz line that slews over 100 ns burns "
          "crossover current. Measured, the least front end (one hv inverter of the cell's size on PC0 and one on "
          "PC1, each followed by a second): supply %s uW against %s uW without it, +%.3f uW (%.0f %% of the "
          "generator's supply, %.0f %% of its load's power) before any XOR, filter or varactor; efficiency %s %% "
          "against %s %%. What a loop would add over a trim is following drift after the bench (temperature, "
          "supply, the parts' ageing); how far the kept code holds over such drift was not measured." % (det["p_sup_uW"], nocap["p_sup_uW"], dp,
                                              100 * dp / float(nocap["p_sup_uW"]), 100 * dp / float(nocap["p_load_uW"]),
                                              det["eff_pct"], nocap["eff_pct"]))
    w("- A trim (chosen): pcg_q4_trim, one per tank: six bits of cap_cmim pairs (5, 10, ... 160 fF on each "
      "line) switched to VSS by lv nMOS, set once on the bench; only the faster tank gets capacitance (the "
      "signed code s: s > 0 on tank B, s < 0 on tank A). No current flows but the capacitors' own; by its "
      "sizes (2 pi f R C under 0.01 per bit at 4.7 MHz) the switches' on-resistance turns under 1 % of the "
      "bank's reactive power into loss; what the bank costs in all is measured below.\n")
    w("The search a tester follows (flow/pcg/trim_q4.py docstring): run at s = 0; a frequency counter on PC0 and "
      "one on PC1 say which tank is the faster while they are not locked, the PC0 -> PC1 lag (under 90: tank B "
      "faster) once they are; a second run %d codes towards the slower tank (%d when they were locked at s = 0) "
      "and the straight line through the two frequency ratios give the code; then steps towards the turn and "
      "bisection; of the two codes either side of the turn the one whose lag is nearer 90 degrees is kept and "
      "run again for %d us or the search runs' length if longer (the verdict).%s\n"
      % (T.FIRST, T.NEAR, T.FINAL_US, old_rule(by)))
    out = []
    for p in T.grid():
        n = p["point"]
        z, fin = role(n, "search", 0), role(n, "final")
        srch = [r for r in by.get(n, []) if r["role"] == "search"]
        out.append([p["corner"], "chain, unequal phases, 1 mH" if p["load"] == "chain" else "paper, 2.2 mH",
                    "%.2f" % p["lbf"], "%g" % (p["cpar"] * 1e12), "%d / %d" % (p["ncells"], p["trim_k"]), lags(z), len(srch),
                    "%s / %s" % (fin["code_a"], fin["code_b"]) if fin else "-", lags(fin),
                    (fin["eff_pct"] + " %") if fin and fin["osc"] == "1" else "-",
                    fin["f_MHz"] if fin and fin["osc"] == "1" else "-",
                    "holds" if fin and fin["order_ok20"] == "1" else "FAILS"])
    w(table(["corner", "load", "LB/LA", "CPAR (pF)", "cores / trims per tank", "untrimmed (s = 0): lags (deg)",
                                          "search runs", "code kept (A / B)", "lags at the code (deg)", "efficiency",
                                          "f (MHz)", "90 +- 20"], out))
    out = []
    for p in T.grid():
        n = p["point"]
        z, st = role(n, "search", 0), role(n, "stuck63")
        if st:
            out.append([n, lags(z), "fails" if z["order_ok20"] == "0" else "PASSES", lags(st),
                        "fails" if st["order_ok20"] == "0" else "PASSES"])
    if out:
        w("\nPlanted faults at the grid's ends (the trim stuck at one end): both codes at 0 (the untrimmed cell: "
          "the search's s = 0 run), and tank B's code stuck at its top (63) with tank A's at 0:\n")
        w(table(["condition", "both codes 0: lags (deg)", "gate", "tank B at 63: lags (deg)", "gate"], out))
    fin1 = role("typ-paper-lb1.00-cp0", "final")
    s3 = q4.get("S3-QRC-typ-pcg_q4_hv-n0.3-p0.45-l0.9-L2.2mH-Q40-cellRB150kCQ10f")
    hv = role("typ-paper-lb0.90-cp0", "halved")
    hf = role("typ-paper-lb0.90-cp0", "final")
    w("\nWhat the trim costs (typ, paper's load, 2.2 mH, Q_L 40):")
    if nocap and fin1 and s3:
        w("- at LB/LA 1.00: the cell alone %s %% (%s us; sweep_q4 S3 %s %% over 20 us), with the two banks "
          "(trimmed, codes %s / %s) %s %%." % (nocap["eff_pct"], nocap["tstop_us"], s3["eff_pct"], fin1["code_a"],
                                             fin1["code_b"], fin1["eff_pct"]))
    fins = [(p, role(p["point"], "final")) for p in T.grid() if p["corner"] == "typ" and p["cpar"] == 0]
    fins = [(p, r) for p, r in fins if r and r["osc"] == "1"]
    if fins:
        w("- trimmed, over LB/LA: %s." % "; ".join("%.2f: %s %% at %s MHz (codes %s / %s)" % (
              p["lbf"], r["eff_pct"], r["f_MHz"], r["code_a"], r["code_b"]) for p, r in fins))
    if hv and hf and hv["osc"] == "1" and hf["osc"] == "1":
        w("- converged: the LB/LA 0.90 verdict run with reltol and the maximum step halved: %s %% against %s %% "
          "(%+.2f %%), lags %s against %s deg." % (hv["eff_pct"], hf["eff_pct"],
                                                  100 * (float(hv["eff_pct"]) / float(hf["eff_pct"]) - 1),
                                                  hv["lag_deg"], hf["lag_deg"]))
    # resolution: neighbouring locked codes of one search
    steps = []
    for n, rs in by.items():
        lk = sorted((int(r["s"]), float(r["lag01_end_deg"])) for r in rs if r["role"] == "search" and r["locked"] == "1"
                    and r["s"] != "")
        steps += [abs(b[1] - a[1]) for a, b in zip(lk, lk[1:]) if b[0] - a[0] == 1]
    if steps:
        w("- resolution: one code step (5 fF on each line, 2.5 fF across the tank, about 0.47 %% of its "
          "capacitance) moved the locked PC0 -> PC1 lag by %.1f..%.1f degrees (%d pairs of neighbouring codes "
          "in the searches); half a step is what the code kept can leave." % (min(steps), max(steps), len(steps)))
    cp = [p for p in T.grid() if p["cpar"] > 0]
    bad = [p["point"] for p in cp if not (role(p["point"], "final") and role(p["point"], "final")["order_ok20"] == "1")]
    one = role("typ-paper-lb1.00-cp2", "onecore")
    if cp:
        w("\nParallel capacitance (CPAR across each part, the same on both): with 2 or 5 pF across each 2.2 mH "
          "part a tank holds about 4.7 or 10 times the capacitance of the chip's lines and rings at about 2.1 or "
          "1.45 MHz, near the part's own resonance; its loss conductance grows with it. One pcg_q4_hv (its "
          "inverters the weakest that start at 0 pF) then does not run: at 2 pF, LB/LA 1.00, one core: %s. So "
          "the CPAR conditions run %s pcg_q4_hv in parallel on the four lines (one pcg_start), and %s pcg_q4_trim "
          "per tank on one code (LB/LA 0.90 at 2 pF wants about 0.56 pF more on each line of the faster tank, "
          "beyond one cell's 315 fF). At 5 pF one run at s = 0 (%s us) and no search: the trim that 5 pF needs "
          "(about 2.5 pF on each line, eight cells per tank) and its search (about five runs of that length per "
          "condition) were not run. %d of the %d CPAR conditions fail: %s.\n"
          % (lags(one) if one else "not run",
             " / ".join("%d at %g pF" % (T.CORES[c], c * 1e12) for c in sorted(T.CORES) if c),
             " / ".join("%d at %g pF" % (T.TRIMS[c], c * 1e12) for c in sorted(T.TRIMS) if c and c not in T.NO_SEARCH),
             T.CPAR_US[T.NO_SEARCH[0]], len(bad), len(cp), ", ".join(bad) or "none"))
    return "\n".join(L) + "\n"


def drawn_md(rows, starts):
    """pcg_q4_hv drawn: the S11 points (its Magic extraction, pcg_start extracted too) beside the same
    points from the CDL (S3, S4; S5 for the convergence), and, if run, check_start.py --netlist extracted
    (JSON keys q4ext, q4extfault)."""
    L = []
    w = L.append
    w("### pcg_q4_hv drawn: CDL against extracted\n")
    s11 = [r for r in rows if r["stage"] == "S11"]
    if not s11:
        w("Not run yet: it needs the layout's extraction (make extract: build/extract/pcg_q4_hv.spice and "
          "pcg_start.spice), then `python3 flow/pcg/sweep_q4.py --stages S11` and this section again.\n")
        return "\n".join(L)
    w("sweep_q4.py S11: the same bench and points as S3 / S4 with pcg_q4_hv and pcg_start as Magic extracts "
      "them (flow/extract: devices with the kit's models, C-only parasitics, cthresh 0; the MOS models' "
      "layout estimate off), against the CDL (S3 / S4, pcg_start from its CDL). The convergence row halves "
      "reltol and the maximum step of the extracted typ point (1e-3 -> 5e-4, 1 ns -> 0.5 ns).\n")

    def twin(r):
        if r.get("reltol") and float(r["reltol"]) < 1e-3:
            return None
        hit = [b for b in rows if b["stage"] in ("S3", "S4") and b["dev"] == "cell" and b["corner"] == r["corner"]
               and b["L_mH"] == r["L_mH"] and b["Q_L"] == r["Q_L"] and b["load"] == r["load"]
               and b["LB_over_LA"] == "1"]
        return hit[0] if hit else None

    def f(r, k, fmt="%s"):
        return fmt % r[k] if r and r["osc"] == "1" and r.get(k) else "-"
    out = []
    for r in s11:
        b = twin(r)
        half = bool(r.get("reltol")) and float(r["reltol"]) < 1e-3
        if half:
            b = ([x for x in s11 if x["corner"] == r["corner"] and x["L_mH"] == r["L_mH"] and x["Q_L"] == r["Q_L"]
                  and x["load"] == r["load"] and float(x.get("reltol") or 1e-3) >= 1e-3] or [None])[0]
        move = ("%+.2f %%" % (100 * (float(r["eff_pct"]) - float(b["eff_pct"])) / float(b["eff_pct"]))
                if b and b["osc"] == "1" and r["osc"] == "1" else "-")
        name = "%s, %s, %s mH, Q_L %s%s" % (r["corner"], r["load"], r["L_mH"], r["Q_L"],
                                           " (reltol and step halved: extracted, default / halved)" if half else "")
        out.append([name, "%s / %s" % (f(b, "eff_pct", "%s %%"), f(r, "eff_pct", "%s %%")), move,
                    "%s / %s" % (f(b, "f_MHz"), f(r, "f_MHz")),
                    "%s..%s / %s..%s" % (f(b, "vmin_V"), f(b, "vmax_V"), f(r, "vmin_V"), f(r, "vmax_V")),
                    "%s / %s" % (f(b, "lag_deg"), f(r, "lag_deg")), "%s / %s" % (f(b, "t_lock_us"), f(r, "t_lock_us")),
                    "%s / %s" % (f(b, "p_active_uW"), f(r, "p_active_uW"))])
    w(table(["point", "efficiency (CDL / extracted)", "relative move", "f (MHz)", "swing (V)",
             "lags, last 10 periods (deg)", "lock (us)", "P active (uW)"], out))
    if "q4ext" in starts:
        w("\nStart from a 1 us supply ramp, extracted (flow/pcg/check_start.py --netlist extracted --cells "
          "pcg_q4_hv; the CDL's figures in the start table above):\n")
        out = []
        for c in P.ALL_CORNERS:
            m = starts["q4ext"][0].get("pcg_q4_hv/%s" % c)
            fa = starts["q4extfault"][0].get("pcg_q4_hv/%s" % c) if "q4extfault" in starts else None
            if not m:
                continue
            out.append([c, *start_cells(m), fault_lags(fa)])
        w(table(["corner", "start (us)", "lock (us)", "lags, last 5 us (deg)", "swing after the ramp (V)",
                 "planted fault on the extracted netlist: lags, last 5 us (deg)"], out))
        w("\n%s%s\n" % (starts["q4ext"][1], "; planted fault (q4_lead_on_lagging_line.toml on the extracted "
                                            "netlist): " + starts["q4extfault"][1] if "q4extfault" in starts else ""))
    return "\n".join(L)


def hv_sweep_md():
    path = os.path.join(REP, "generator-hv-sweep.csv")
    rows = list(csv.DictReader(open(path)))
    L = []
    w = L.append
    w("### Sizing sweep (flow/pcg/sweep_hv.py, reports/generator-hv-sweep.csv, %d points)\n" % len(rows))
    w("Typ, pcg_clamp_ref at VDD - 0.20 / 0.15 V, 8 us rings from the `.ic` start; the frame fixes the "
      "finger (0.41 um nMOS, 0.59 um pMOS, L = 0.45 um), so the sweep varies the finger counts. Cell: "
      "efficiency (Eq. (1) gain at the DC point); \"latch\": no oscillation.\n")
    h1 = [r for r in rows if r["stage"] == "H1"]
    nfn = sorted({int(r["nf_n"]) for r in h1})
    nfp = sorted({int(r["nf_p"]) for r in h1})
    cell = {(int(r["nf_n"]), int(r["nf_p"])): ("%s %% (g %s)" % (r["eff_pct"], r["loop_gain_eq1"])
                                              if r["osc"] == "1" else "latch (g %s)" % r["loop_gain_eq1"]) for r in h1}
    w(table(["nMOS fingers \\ pMOS fingers"] + [str(x) for x in nfp],
            [[str(a)] + [cell.get((a, b), "") for b in nfp] for a in nfn]))
    w("\nOther stages (references, corners, the study's point, gs clamps):\n")
    w(table(["point", "eff %", "swing (V)", "peak I_L (uA)", "P drv / clamp (uW)", "clamp DC ok"],
            [[r["id"], r["eff_pct"] or "-", "%s..%s" % (r["vmin_V"], r["vmax_V"]) if r["osc"] == "1" else "latch",
              r["il_pk_uA"] or "-", "%s / %s" % (r["p_drv_uW"], r["p_clamp_uW"]) if r["osc"] == "1" else "-",
              r["clamp_dc_ok"]] for r in rows if r["stage"] != "H1"]))
    w("\nThe pick (sweep_hv.py): clamp DC limits met at typ and slow, swing within -0.3 V .. VDD + 0.3 V at "
      "typ, slow and fast; efficiencies within 0.1 %-point of the best are a tie and the fewest fingers "
      "win. Larger reference offsets (0.25 / 0.2 V, the study's) measured up to 0.1 %-point more but "
      "break the clamp's DC limit (standing current inside the rails) at slow; 150 pMOS fingers lose "
      "(their gate capacitance on the previous line); 32 nMOS fingers tie with 16.\n")
    return "\n".join(L)


def csv_pick(sweep, clamp):
    """sweep.py's pick rule applied to the CSV (gs: stage S2; ref: S3, S3b)."""
    stages = ("S2",) if clamp == "gs" else ("S3", "S3b")
    ov = lambda r: max(float(r["vmax_V"]) - 1.2, -float(r["vmin_V"]))
    rows = [r for r in sweep if r["stage"] in stages and r["clamp"] == clamp and r["osc"] == "1"
            and r["order_ok"] == "1" and r["clamp_dc_ok"] == "1"
            and (clamp == "gs" or ov(r) <= SW.MAX_OVERSHOOT_REF)]
    if not rows:
        return None
    top = max(float(r["eff_pct"]) for r in rows)
    return min([r for r in rows if float(r["eff_pct"]) >= top - 0.1], key=ov)


def matches_cdl(r, clamp):
    drv, cl = P.sizes("pcg_drv"), P.sizes("pcg_clamp_" + clamp)
    same = (abs(float(r["wn_um"]) - drv["MN1"][0]) < 1e-6 and abs(float(r["ln_um"]) - drv["MN1"][1]) < 1e-6
            and abs(float(r["cw_um"]) - cl["MN1"][0]) < 1e-6 and abs(float(r["cl_um"]) - cl["MN1"][1]) < 1e-6)
    if clamp == "ref":
        same = same and abs(1.2 - float(r["vrefp_V"]) - P.REF_DP) < 1e-6 and abs(float(r["vrefn_V"]) - P.REF_DN) < 1e-6
    return same


def naive(sweep):
    for r in sweep:
        if r["stage"] == "S1" and r["wn_um"] in ("1", "1.0") and r["ln_um"] == "0.13":
            return "%s %% at %s MHz, swing %s..%s V (the issue quotes ~7 %%, ~6.4 MHz, ~0.6 V overshoot)" % (
                r["eff_pct"], r["f_MHz"], r["vmin_V"], r["vmax_V"])
    return "(not in this sweep)"


def ngspice_version():
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for l in p.stdout.splitlines():
        if "ngspice-" in l:
            return l.split("ngspice-")[1].split()[0]
    return "?"


if __name__ == "__main__":
    main()
