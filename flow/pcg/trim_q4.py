#!/usr/bin/env python3
"""pcg_q4_hv with catalogue inductors: the trim (pcg_q4_trim on each tank) and the search a tester
follows (issue 22). -> reports/generator-q4-trim.csv

    python3 flow/pcg/trim_q4.py [--jobs 5] [--match REGEX]      # `make q4-trim`; ~1 h with 5 processes

The bench is flow/pcg/sweep_lc.py's (deck/run), as sweep_q4.py's cell points: pcg_q4_hv and pcg_start
from their CDL, two inductors of 2.2 mH at Q_L 40 (tank B's LB/LA times tank A's, its ESR scaled with
sqrt(LB/LA)), 0.5 pF of pad on every line, the paper's load, a 1 us supply ramp, plus one pcg_q4_trim
(cdl/pcg_q4_trim.cdl) on each tank, and CPAR across each inductor (its own parallel capacitance, the
same on both parts). With CPAR the ESR is the one that gives Q_L at the frequency the tank then runs at
(sweep_lc q_at "op"): the part keeps its Q_L, so only the capacitance changes.

The tester's search (one chip, one condition), on the signed code s (s > 0: tank B's code s, tank A's
0; s < 0: tank A's code -s, tank B's 0; only the faster tank gets capacitance):
  1. run at s; if PC0 and PC1 rise at different rates over the second half of the run (the tanks are
     not locked: a frequency counter on each), the faster one is the faster tank; if they are locked,
     PC0 -> PC1 under 90 degrees means tank B is the faster (its line runs ahead), over 90 tank A.
  2. a second code, 16 steps towards the slower tank (2 if the tanks were locked at s = 0: they are
     within a few steps then), and the straight line through the two runs' ln(f_B / f_A) (0 when
     locked) gives the code where the tanks ring together;
  3. two codes on from there towards the turn while the codes measured on either side of the turn (where
     the faster tank changes) are more than 4 apart, then bisection between them; of the two codes either side of it, keep the one whose PC0 -> PC1 lag is nearer 90.
  4. the code kept is run again over FINAL_US (the verdict run).
The gate (order_ok20): the generator runs (every line swings over half of VDD) and every lag
PC(k) -> PC(k+1), k = 0..3, over the last 10 periods lies within 90 +- LAG_TOL degrees (20).

Roles of the rows: "search" (each run of the search; its s = 0 run is also the planted fault "both codes
stuck at 0", the untrimmed cell), "final" (the verdict run of the code kept), "stuck63" (planted fault:
tank B's code stuck at its top, 63, with tank A's at 0), "halved" (the final run of one point with reltol and the maximum
step halved: convergence), "nocap" (the same bench without the trim cells: what the bank costs),
"onecore" (typ, LB/LA 1.00, 2 pF with one core instead of
CORES: whether it runs), "detector" (a tuning loop's minimum front end: two hv inverters squaring PC0 and PC1, on the cell
without trim, at LB/LA 1: what a phase detector's crossover alone costs).
"""
import argparse
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402
import sweep_lc as LC  # noqa: E402
import sweep_q4 as Q  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-q4-trim.csv")
LAG_TOL = 20.0  # degrees: every lag within 90 +- LAG_TOL (issue 22)
TOP = (1 << LC.TRIM_BITS) - 1
SEARCH_US, SLOW_US, FINAL_US = 20, 40, 40
FIRST = 16  # the search's second code (times the direction the first run gave), the tanks not locked at 0
NEAR = 2  # the same when they are locked at s = 0 (then the tanks are already within a few steps)
# With CPAR the tank holds 4.7 (2 pF) or 10 (5 pF) times the lines' capacitance: it rings 2.2 or 3.2 times
# slower, its loss conductance grows, and one pcg_q4_hv does not start (an exploration beside the sweep:
# no oscillation in 60 us at 2 pF, from a ramp or already running). So CPAR conditions run CORES cores
# in parallel on the four lines (one pcg_start), and longer runs (CPAR_US); at 5 pF the trim's range
# (315 fF per line, under 3 % of that tank) cannot reach LB/LA 0.90..1.10: one run at s = 0, no search.
CORES = {0.0: 1, 2e-12: 2, 5e-12: 3}
# pcg_q4_trim cells per tank, all on one code: at 2 pF LB/LA 0.90 needs about 0.56 pF more on each line of
# the faster tank, beyond one cell's 315 fF (at 5 pF about 2.5 pF: eight cells; not run, NO_SEARCH)
TRIMS = {0.0: 1, 2e-12: 2, 5e-12: 1}
CPAR_US = {2e-12: 60, 5e-12: 150}
NO_SEARCH = (5e-12,)
LBS = (0.90, 0.95, 1.00, 1.05, 1.10)
CPARS = (0.0, 2e-12, 5e-12)
CHAIN_CE = (182.7, 171.2, 184.2, 203.4)  # the extracted 32-stage chain's phases (sweep_q4 S7)
COLS = ["id", "point", "role", "corner", "load", "L_mH", "LB_over_LA", "cpar_pF", "cores", "trims", "code_a", "code_b", "s",
        "tstop_us", "reltol", "osc", "f_MHz", "f_a_MHz", "f_b_MHz", "locked", "direction", "eff_pct", "vmin_V",
        "vmax_V", "lag_deg", "lag01_end_deg", "max_dev_deg", "order_ok20", "t_lock_us", "p_load_uW", "p_sup_uW",
        "p_esr_uW", "sim_s"]


def point(corner, lbf, cpar, load="paper"):
    """One condition of the grid (the search runs on it)."""
    kw = {}
    if load == "chain":
        kw = dict(L=1e-3, load="chain", ce_list=[x * 350 / 185.375 * 1e-15 for x in CHAIN_CE])
    p = Q.pt("T", "QRC", corner=corner, dev="cell", **kw)
    p.update(lbf=lbf, cpar=cpar, q_at="op", ncells=CORES[cpar], trim_k=TRIMS[cpar])
    p["point"] = "%s-%s-lb%.2f-cp%g" % (corner, "chainunequal" if load == "chain" else "paper", lbf, cpar * 1e12)
    return p


def run_us(base):
    """A search run's length: the slow corner starts in about 11 us (check_start), twice typ's."""
    return CPAR_US[base["cpar"]] if base["cpar"] else SLOW_US if base["corner"] == "slow" else SEARCH_US


def codes(s):
    return (max(-s, 0), max(s, 0))


def variant(base, role, s=None, trim="cells", tstop=SEARCH_US, **kw):
    p = dict(base)
    p.update(tstop=tstop * 1e-6, role=role, s=s, **kw)
    if trim == "cells":
        p["trim"] = codes(s) if not isinstance(s, tuple) else s
    p["id"] = "%s-%s%s-%dus%s" % (base["point"], role, "" if s is None else "-s%s" % (
        "%+d" % s if not isinstance(s, tuple) else "A%dB%d" % s), tstop, "-half" if kw.get("reltol") else "")
    return p


def freqs(m, t_from):
    """Mean frequency of PC0's and of PC1's rising edges after t_from (Hz), or None."""
    out = []
    for k in (0, 1):
        e = [tr for tr, kk, _ in m.get("hist_all", []) if kk == k and tr >= t_from]
        out.append((len(e) - 1) / (e[-1] - e[0]) if len(e) > 2 else None)
    return out


def lags_all(m):
    """Every lag PC(k) -> PC(k+1), k = 0..3, over the last 10 periods (sweep_lc.run's window)."""
    return m["lag"] if m.get("osc") else None


def gate(osc, lag_min, lag_max, tol=LAG_TOL):
    """The verdict: runs, and every lag within 90 +- tol degrees."""
    return bool(osc) and abs(lag_min - 90) <= tol and abs(lag_max - 90) <= tol


def measure(p):
    m = LC.run(p)
    m["tstop"] = p["tstop"]
    if m.get("osc"):
        fa, fb = freqs(m, p["tstop"] / 2)
        m["fa"], m["fb"] = fa, fb
        # locked: the two lines rise at one rate (to 1e-3) over the second half of the run
        m["locked"] = fa is not None and fb is not None and abs(fb - fa) / fa < 1e-3
        if m["locked"]:
            m["dir"] = +1 if m["lag_end"] < 90 else -1
        else:
            m["dir"] = +1 if (fb or 0) > (fa or 0) else -1
        m["dev"] = max(abs(m["lag"][0] - 90), abs(m["lag"][1] - 90))
    return m


def search(base, log):
    """The tester's search on s; returns the runs [(p, m)] and the code kept (None: no oscillation).
    1. s = 0: which tank is the faster (dir), and, when they are not locked, g = ln(f_B / f_A) from the
       two frequency counters.
    2. s = FIRST x dir: the same again; from the two g a straight line gives the code where f_B = f_A
       (a locked run's g is 0), rounded and held within -TOP..TOP.
    3. bisection between the nearest codes measured on either side of the turn (the code where the
       faster tank changes), then of the two codes either side of it the one with PC0 -> PC1 nearer 90."""
    runs, seen = [], {}

    def at(s):
        if s not in seen:
            p = variant(base, "search", s, tstop=run_us(base))
            m = measure(p)
            runs.append((p, m))
            seen[s] = m
            log("%s s=%+d %s" % (base["point"], s, summary(m)))
        return seen[s]

    def g(m):
        return 0.0 if m["locked"] else math.log(m["fb"] / m["fa"])

    def bracket():
        """(lo, hi): the largest code measured with B the faster, the smallest above it with A the faster."""
        plus = [s for s, m in seen.items() if m.get("osc") and m["dir"] > 0]
        lo = max(plus) if plus else -TOP - 1
        minus = [s for s, m in seen.items() if m.get("osc") and m["dir"] < 0 and s > lo]
        return lo, min(minus) if minus else TOP + 1
    m0 = at(0)
    if not m0.get("osc"):
        return runs, None
    if base["cpar"] in NO_SEARCH:
        return runs, 0
    s1 = (NEAR if m0["locked"] else FIRST) * m0["dir"]
    m1 = at(s1)
    if not m1.get("osc"):
        return runs, None
    g0, g1 = g(m0), g(m1)
    last = s1
    if g1 != g0:
        last = max(-TOP, min(TOP, int(round(-g0 * s1 / (g1 - g0)))))
        if not at(last).get("osc"):
            return runs, None
    while True:  # the ends -TOP - 1 and TOP + 1 stand for "beyond the range", never run
        lo, hi = bracket()
        if hi - lo <= 1:
            break
        nxt = (lo + hi) // 2
        if hi - lo > 4:  # a wide bracket: two steps on from the last code, towards the turn, first
            step = min(max(last + 2 * seen[last]["dir"], lo + 1), hi - 1)
            nxt = step if step not in seen else nxt
        last = nxt
        if not at(nxt).get("osc"):
            return runs, None
    cand = [s for s in bracket() if -TOP <= s <= TOP and at(s).get("osc")]
    if not cand:
        return runs, None
    return runs, min(cand, key=lambda s: (abs(seen[s]["lag_end"] - 90) if seen[s]["locked"] else 1e9, abs(s)))


def summary(m):
    if "error" in m:
        return "ERROR " + m["error"]
    if not m.get("osc"):
        return "no oscillation"
    return "f=%.3fMHz eff=%.2f%% lags=%.1f..%.1f lag01=%.1f %s dir=%+d" % (
        m["f"] / 1e6, 100 * m["eff"], m["lag"][0], m["lag"][1], m["lag_end"] or -1,
        "locked" if m["locked"] else "fa=%.4f fb=%.4f" % (m["fa"] / 1e6, (m["fb"] or 0) / 1e6), m["dir"])


def row(p, m):
    ca, cb = p.get("trim") or ("", "")
    r = {"id": p["id"], "point": p["point"], "role": p["role"], "corner": p["corner"],
         "load": "chain-unequal" if p["load"] == "chain" else "paper", "L_mH": "%g" % (p["L"] * 1e3),
         "LB_over_LA": "%.2f" % p["lbf"], "cpar_pF": "%g" % (p["cpar"] * 1e12), "cores": p["ncells"], "trims": p["trim_k"], "code_a": ca, "code_b": cb,
         "s": "" if p.get("s") is None or isinstance(p["s"], tuple) else p["s"], "tstop_us": "%g" % (p["tstop"] * 1e6),
         "reltol": p.get("reltol") or 1e-3, "osc": int(bool(m.get("osc"))), "sim_s": "%.0f" % m.get("sim_s", 0),
         "order_ok20": 0}
    if m.get("osc"):
        r.update(f_MHz="%.4f" % (m["f"] / 1e6), f_a_MHz="%.4f" % (m["fa"] / 1e6) if m["fa"] else "",
                 f_b_MHz="%.4f" % (m["fb"] / 1e6) if m["fb"] else "", locked=int(m["locked"]), direction=m["dir"],
                 eff_pct="%.2f" % (100 * m["eff"]), vmin_V="%.3f" % m["vmin"], vmax_V="%.3f" % m["vmax"],
                 lag_deg="%.1f..%.1f" % m["lag"], lag01_end_deg="%.1f" % m["lag_end"], max_dev_deg="%.1f" % m["dev"],
                 order_ok20=int(gate(True, *m["lag"])),
                 t_lock_us="%.2f" % (m["t_lock"] * 1e6) if m["t_lock"] is not None else "",
                 p_load_uW="%.3f" % (m["p_load"] * 1e6), p_sup_uW="%.3f" % (m["p_sup"] * 1e6),
                 p_esr_uW="%.3f" % (m["p_esr"] * 1e6))
    return r


def grid():
    """The conditions: LB/LA x CPAR at typ; the four ends at slow and fast; the chain's unequal phases
    (1 mH, sweep_q4 S7) at slow, where they moved the untrimmed lags most, with equal inductors."""
    pts = [point("typ", lb, cp) for cp in CPARS for lb in LBS]
    pts += [point(c, lb, cp) for c in ("slow", "fast") for cp in (CPARS[0], CPARS[-1]) for lb in (LBS[0], LBS[-1])]
    pts += [point("slow", 1.0, 0.0, load="chain")]
    return pts


def main():
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("--jobs", type=int, default=5, help="ngspice processes at a time (one per condition searched)")
    a.add_argument("--out", default=OUT, help="the CSV written (default reports/generator-q4-trim.csv)")
    a.add_argument("--match", help="only the conditions whose name matches this regular expression (rows of "
                   "the others are kept from the CSV)")
    o = a.parse_args()
    if o.jobs < 1:
        print("trim_q4.py: --jobs must be at least 1", file=sys.stderr)
        sys.exit(2)
    try:
        rx = re.compile(o.match) if o.match else None
    except re.error as e:
        print("trim_q4.py: bad --match: %s" % e, file=sys.stderr)
        sys.exit(2)
    t0 = time.time()
    pts = [p for p in grid() if not rx or rx.search(p["point"])]
    if not pts:
        print("trim_q4.py: no condition matches %r" % o.match, file=sys.stderr)
        sys.exit(2)

    def log(msg):
        print("[trim %5.0fs] %s" % (time.time() - t0, msg), flush=True)

    def one(base):
        rows = []
        runs, s = search(base, log)
        rows += [row(p, m) for p, m in runs]
        extra = []
        if base["cpar"] in NO_SEARCH:  # no search: the one run at s = 0 is the verdict (a copy, not run again)
            if s is not None:
                rows.append(dict(rows[0], id=rows[0]["id"].replace("-search-", "-final-"), role="final", sim_s="0"))
        elif s is not None:
            extra.append(variant(base, "final", s, tstop=max(FINAL_US, run_us(base))))
        # planted faults at the grid's ends (LB/LA 0.90 and 1.10) of every corner
        if base["lbf"] in (LBS[0], LBS[-1]) and base["load"] == "paper" and s is not None and \
                base["cpar"] not in NO_SEARCH:
            extra.append(variant(base, "stuck63", (0, TOP), tstop=run_us(base)))
        if base["point"] == "typ-paper-lb0.90-cp0" and s is not None:
            extra.append(variant(base, "halved", s, tstop=FINAL_US, reltol=5e-4, tmax=0.5e-9))
        if base["point"] == "typ-paper-lb1.00-cp2":  # why CORES: one core alone at 2 pF
            extra.append(variant(base, "onecore", 0, tstop=run_us(base), ncells=1))
        if base["point"] == "typ-paper-lb1.00-cp0":
            extra += [variant(base, "nocap", None, trim=None, tstop=FINAL_US),
                      variant(base, "detector", None, trim=None, tstop=FINAL_US, detector=True)]
        for p in extra:
            m = measure(p)
            log("%s %s" % (p["id"], summary(m)))
            rows.append(row(p, m))
        return base["point"], rows

    with ThreadPoolExecutor(o.jobs) as ex:
        done = list(ex.map(one, sorted(pts, key=lambda p: p["cpar"] > 0)))  # the conditions without CPAR first
    new = {name for name, _ in done}
    keep = []
    if os.path.isfile(o.out) and rx:
        keep = [r for r in csv.DictReader(open(o.out)) if r["point"] not in new]
    order = {p["point"]: i for i, p in enumerate(grid())}
    rows = keep + [r for _, rs in done for r in rs]
    rows.sort(key=lambda r: order.get(r["point"], 1 << 30))
    with open(o.out + ".tmp", "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    os.replace(o.out + ".tmp", o.out)
    print("wrote %s: %d rows (%d conditions run now) in %.0f s" % (o.out, len(rows), len(pts), time.time() - t0))


if __name__ == "__main__":
    main()
