#!/usr/bin/env python3
"""reports/chain.md from the chain runs of `make chain-system` (flow/chain/run.py, system.py,
energy.py, cmos_reg.py): build and sign-off, the shipped generator from a supply ramp at three
corners, the extracted load and Eq. (2), whole-system energy per bit per stage against length
beside the kit's dfrbp_1 register, the option convergence, the per-stage load representation, the
planted fault, and plots (flow/pcg/png.py: no matplotlib on the machine).

  report.py [--build build] [--out reports/chain.md]

A run that is missing is reported as not run (never guessed).
"""
import argparse
import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "pcg"))
import pcglib  # noqa: E402
import png  # noqa: E402

sys.path.insert(0, HERE)
from system import ABS, OPTS  # noqa: E402

CONV, HALF = OPTS["conv"], OPTS["half"]

LENGTHS = (8, 32, 128, 512)


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except OSError:
        return None


def pct(a, b):
    return 100 * (a / b - 1)


GLYPHS = {  # 3x5 glyphs png.FONT lacks, for the legend
    "F": "111100110100100", "A": "010101111101101", "x": "000101010101101", "J": "001001001101111",
    "K": "101101110101101", "I": "111010010010111", "R": "110101110101101", "D": "110101101101110",
    "E": "111100111100111", "B": "110101110101110", "N": "101111111111101", "O": "111101101101111",
    "_": "000000000000111", "+": "000010111010000", "w": "000101101111111", "v": "000101101101010",
    "j": "010000010010110", "q": "000111101111001"}


def loglog_plot(path, series, w=640, h=420):
    """series: [(label, [(x, y)])] on log-log axes: stages against fJ."""
    for k, v in GLYPHS.items():
        png.FONT.setdefault(k, v)
    c = png.Canvas(w, h)
    L, R, T, B = 70, w - 20, 34 + 16 * len(series), h - 45
    xs = [x for _, p in series for x, _ in p]
    ys = [y for _, p in series for _, y in p]
    x0, x1 = math.log10(min(xs) / 1.5), math.log10(max(xs) * 1.5)
    y0, y1 = math.floor(math.log10(min(ys))), math.ceil(math.log10(max(ys)))
    X = lambda x: int(L + (math.log10(x) - x0) / (x1 - x0) * (R - L))
    Y = lambda y: int(B - (math.log10(y) - y0) / (y1 - y0) * (B - T))
    for e in range(int(y0), int(y1) + 1):
        for m in (1, 2, 5):
            v = m * 10 ** e
            if y0 <= math.log10(v) <= y1:
                c.line(L, Y(v), R, Y(v), (210, 210, 210), 1, 3)
                c.text(8, Y(v) - 5, (f"{v:g}"))
    for x in sorted(set(xs)):
        c.line(X(x), B, X(x), B + 5, (0, 0, 0))
        c.text(X(x) - 8, B + 9, str(x))
    c.text(R - 60, B + 26, "stages")
    c.text(8, 6, "fJ per bit per stage from VDD (log), against stages (log)")
    c.line(L, T, L, B, (0, 0, 0))
    c.line(L, B, R, B, (0, 0, 0))
    for n, (lab, p) in enumerate(series):
        col = png.COLORS[n % len(png.COLORS)]
        pts = [(X(x), Y(y)) for x, y in sorted(p)]
        for (a0, b0), (a1, b1) in zip(pts, pts[1:]):
            c.line(a0, b0, a1, b1, col, 2, 6 if "repl" in lab else 0)
        for a0, b0 in pts:
            for d in range(-3, 4):
                c.set(a0 + d, b0, col)
                c.set(a0, b0 + d, col)
        c.line(L + 10, 30 + 16 * n, L + 30, 30 + 16 * n, col, 3)
        c.text(L + 36, 25 + 16 * n, lab, col)
    c.save(path)


def cmos_static(d):
    """The kit register's standing power (W) from its run in d: VDD's mean power between each
    falling clock edge and the next change of D (0.1 .. 0.2 of a period after the falling edge),
    over the energy window."""
    c = load(os.path.join(d, "cmos.json"))
    t, cols = pcglib.read_wrdata(os.path.join(d, "cmos.dat"))
    Tc = 1e-6 / c["f_MHz"]
    vdd = {"typ": 1.2, "slow": 1.08, "fast": 1.32}[c["corner"]]
    ps = []
    for k in range(c["window_cycles"][0], c["window_cycles"][1]):
        a, b = (k + 1) * Tc + 0.1 * Tc, (k + 1) * Tc + 0.2 * Tc
        ps.append(pcglib.integrate(t, [-vdd * i for i in cols[1]], a, b) / (b - a))
    return sorted(ps)[len(ps) // 2]


def cmos_at(d, f_mhz):
    """The register's energy per bit per stage at f_mhz from its run at its own frequency: the
    energy per cycle plus the standing power times the change of the period."""
    c = load(os.path.join(d, "cmos.json"))
    ps = cmos_static(d)
    e = c["E_per_cycle_fJ"] * 1e-15 + ps * (1 / (f_mhz * 1e6) - 1 / (c["f_MHz"] * 1e6))
    return e / c["stages"] * 1e15, ps


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="reports/chain.md")
    a = ap.parse_args()
    os.chdir(ROOT)
    B = a.build
    p = lambda *x: os.path.join(B, *x)
    def sysrun(n):
        """The typ system run of n stages: fully extracted (system, or system_L: the same with an L
        given on the command line), else represented (chain32 + 96, chain128 + 384)."""
        for sub in ("system", "system_L"):
            x = load(p(f"chain{n}", sub, "system.json"))
            if x and "E_per_bit_per_stage_fJ" in x.get("system", {}):
                return x
        rep = {512: p("chain128", "system_rep512", "system.json")}.get(n)
        return load(rep) if rep else None
    sysr = {n: sysrun(n) for n in LENGTHS}
    def cmos_run(n):
        """The kit register's conv run: the 16-bit window (sim_conv), else the 8-bit one (sim_conv8)."""
        for sub in ("sim_conv", "sim_conv8"):
            x = load(p(f"cmos_reg{n}", sub, "cmos.json"))
            if x:
                x["dir"] = p(f"cmos_reg{n}", sub)
                return x
        return None
    cm = {n: cmos_run(n) for n in LENGTHS}
    s32 = sysr[32]
    L = ["# The chain: a PFAL shift register with its on-chip four-phase generator", "",
         "Regenerate: `make chain-system chain-report` (flow/chain/; `make chain8 chain32` for the build and sign-off",
         "alone). The chain is placed and pre-wired by construction (`etchphase chain`: stages, taps, if_sync, if_sense",
         "and the shipped generator: four pcg_drv_hv, four pcg_clamp_ref, their references made on chip by pcg_ref",
         "(cdl/pcg_ref.cdl), pcg_start on PC0; the phase tracks' Via2 drops, the Metal4 straps of VSS, VDD and",
         "PC0..PC3), OpenROAD routes the data nets, KLayout merges, the kit's DRC and LVS sign off, Magic extracts",
         "(C only, cthresh 0), ngspice simulates the whole system from the one VDD and four external inductors.", "",
         "## Build and sign-off", "",
         "| chain | construct | OpenROAD route | kit DRC (all rules, --no_density) | kit LVS | devices extracted |",
         "|---|---|---|---|---|---|"]
    for n in LENGTHS:
        x = load(p(f"chain{n}", "summary.json"))
        if not x:
            L.append(f"| chain{n} | not built | | | | |")
            continue
        dev = sysr[n]["devices"] if sysr[n] else "-"
        drc = f"{x['drc_violations']} violations, {x['drc_s']} s" if "drc_violations" in x else "not run"
        lvs = f"{x['lvs']}, {x['lvs_s']} s" if "lvs" in x else "not run"
        L.append(f"| chain{n} | {x['construct'].split(';')[0].split(': ', 1)[1]} | {x['route_violations']} violations, "
                 f"{x['route_s']} s | {drc} | {lvs} | {dev} |")
    L += ["", "The kit register (flow/chain/cmos_reg.py: N x sg13g2_dfrbp_1, RESET_B on sg13g2_tiehi, placed, clock tree",
          "by OpenROAD CTS with kit buffers, routed, merged with the kit's GDS, kit LVS, Magic extraction as the chain):", "",
          "| register | OpenROAD route | cells | kit LVS |", "|---|---|---|---|"]
    for n in LENGTHS:
        x = load(p(f"cmos_reg{n}", "summary.json"))
        if x:
            cells = ", ".join(f"{v} {k.replace('sg13g2_', '')}" for k, v in x["instances"].items() if "fill" not in k)
            L.append(f"| cmos_reg{n} | {x['route_violations']} violations | {cells} | {x['lvs']} |")
    L += ["", "Run times above are wall times on the shared 8-core machine under other engineers' load (the 8-stage",
          "chain routes in about 4 s on an idle machine).", ""]

    # ---- the generator from the ramp
    L += ["## The shipped generator, from a supply ramp", "",
          "Bench (flow/chain/system.py): the extracted chain, four ideal inductors LX_k -> PC_k (Eq. (2) below), VDD",
          "ramps 0 -> VDD in 1 us, no `.ic`, no `uic`: pcg_start holds PC0 low through the ramp and kicks it; the",
          "references of the clamps come from pcg_ref on the same VDD. A 7-bit LFSR (XSPICE digital models, clocked by",
          "PC2's rising VDD/2 crossing, so each bit changes while PC3 waits) drives DIN; DOUT must repeat DIN N/4",
          "cycles later, bit for bit, from the start-up on. Start-up: from the ramp's start until every cycle of every",
          "phase spans 90 % of its final swing. Order: every rising edge of PC(k+1) 45..135 degrees after PC(k)'s.",
          "Swing limit -0.3 V .. VDD + 0.3 V (the PFAL cells' junctions). The slow and fast runs use the typ L.", "",
          "| chain | corner | VDD (V) | start (us) | f (MHz) | lags (deg) | phase err (deg) | swing after ramp (V) | within limit | pattern |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    vdds = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
    for n, sub, corner in [(8, "system", "typ"), (32, "system", "typ"), (32, "system_slow", "slow"),
                           (32, "system_fast", "fast"), (128, "system", "typ"), (512, "system", "typ")]:
        x = load(p(f"chain{n}", sub, "system.json"))
        if not x:
            continue
        if not x.get("ring", {}).get("osc"):
            L.append(f"| chain{n} | {corner} | {vdds[corner]:.2f} | does not start | | | | | | |")
            continue
        y = x["system"]
        lo, hi = y["swing_after_ramp_V"]
        ok = lo >= -0.3 and hi <= vdds[corner] + 0.3
        L.append(f"| chain{n} | {corner} | {vdds[corner]:.2f} | {y['t_start_us']:.2f} | {y['f_MHz']:.3f} | "
                 f"{y['lag_deg'][0]:.1f}..{y['lag_deg'][1]:.1f} | {y['phase_err_deg']:.1f} | {lo:.3f}..{hi:.3f} | "
                 f"{'yes' if ok else 'NO'} | {'ok' if y['pattern_ok'] else 'WRONG'} {y['bits_right']}/{len(y['want'])} |")
    L += ["", "The swing: chain32 stays inside the limit at the three corners, chain8 does not (-0.358 V at typ, also in",
          "the test run at ngspice's default options). Measured on chain8: the steady minimum is about -0.25 V, but in",
          "the periods around a 1 -> 0 change of the data the clamped low phase rings at about 100 MHz (minima 10 ns",
          "apart) down to -0.36 V; pcg_ref's references ride on the clamps' gate coupling (VREFN 0.13 .. 0.26 V,",
          "VDD - VREFP 0.10 .. 0.25 V over a period, against 0.146 / 0.199 V at DC). An ideal 1 pF on each reference",
          "(a probe, not a design) steadied them but pulled their mean to 0.08 .. 0.13 V and left the swing at",
          "-0.33 .. 1.53 V: a stiffer reference alone does not bring chain8 inside the limit. Not solved here",
          "(reports/unmet.md).", ""]

    # ---- load and Eq. (2)
    if s32 and "load" in s32:
        ld, eq = s32["load"], s32["eq2"]
        L += [f"## Extracted load and Eq. (2) (typ, {s32['extractor'].split(',')[0].replace('extractor: ', '')})", "",
              f"Each chain on four ideal trapezoidal clocks at {ld['f_mhz']:g} MHz (VDD constant, no ring): Ce is the charge a",
              "phase line takes on its rising ramp over VDD; the four lines' energy per cycle is the logic's (one line alone",
              "can show a negative figure: the tracks run side by side and their coupling hands energy from phase to",
              "phase); Re = Vrms^2 / P, a quarter of the total per line. Eq. (2) (refs/bargagli-stoffi_resonant-90deg-",
              "shifter-generator.txt line 56, full form, r_ds from pcg_drv_hv's operating point) gives L for 10 MHz;",
              "the ring runs below it (Eq. (2) knows neither the clamps nor the drivers' input capacitance).", "",
              "| chain | Ce PC0..PC3 (fF) | the four lines' energy per cycle (fJ) | Re (Mohm) | L (mH) | f measured (MHz) |",
              "|---|---|---|---|---|---|"]
        for n in LENGTHS:
            x = sysr[n]
            if not x or "load" not in x:
                continue
            f = x["system"]["f_MHz"] if "system" in x and "f_MHz" in x["system"] else float("nan")
            rep = f" (+{x['extra_stages']} represented)" if x["extra_stages"] else ""
            L.append(f"| chain{x['extracted_stages']}{rep} | {', '.join(f'{c:.1f}' for c in x['load']['Ce_fF'])} | "
                     f"{sum(x['load']['E_phase_fJ']):.2f} | {x['eq2']['Re_Mohm']:.2f} | {x['L_H'] * 1e3:.4g} | {f:.3f} |")
        L.append("")

    # ---- energy
    wins = sorted({round(x["system"]["window_cycles"]) for x in sysr.values() if x and "window_cycles" in x.get("system", {})})
    cwins = sorted({c["window_cycles"][1] - c["window_cycles"][0] for c in cm.values() if c})
    L += ["## Whole-system energy per bit per stage", "",
          f"Everything from VDD over the last {' or '.join(map(str, wins))} periods of the run (every stage then holds pattern data): the generator (drivers,",
          "clamps, pcg_ref, pcg_start), if_sync, if_sense, the stages, the wells. Not counted: the external inductors'",
          "own loss (ideal here) and DIN's driver. The kit register: a 7-bit LFSR pattern on D (changing a quarter",
          "period before each rising edge), an ideal clock at the PFAL ring's measured frequency on the clock-tree root",
          "(the CTS buffers and every flip-flop take their energy from VDD; the clock source is not counted), energy over",
          f"{' or '.join(map(str, cwins))} cycles once every flip-flop holds pattern data; the last Q must repeat the pattern. Both sides extracted",
          "(Magic, C only), both with the options `conv` below; typ.", "",
          "| stages | PFAL system (fJ/bit/stage) | the phase lines on ideal clocks (fJ/stage) | f (MHz) | P total (uW) | efficiency | kit dfrbp_1 (fJ/bit/stage) | PFAL / kit |",
          "|---|---|---|---|---|---|---|---|"]
    pts_p, pts_c, pts_r = [], [], []
    for n in LENGTHS:
        x, c = sysr[n], cm[n]
        if not x or "system" not in x or "E_per_bit_per_stage_fJ" not in x["system"]:
            if c:
                L.append(f"| {n} | not run | | | | | {c['E_per_bit_per_stage_fJ']:.2f} | |")
                pts_c.append((n, c["E_per_bit_per_stage_fJ"]))
            continue
        y = x["system"]
        e = y["E_per_bit_per_stage_fJ"]
        rep = f" ({x['extracted_stages']} extracted + {x['extra_stages']} represented)" if x["extra_stages"] else ""
        logic = sum(x["load"]["E_phase_fJ"]) / x["stages"] if "load" in x else float("nan")
        ce, cf = float("nan"), ""
        if c:
            ce = c["E_per_bit_per_stage_fJ"]
            if abs(c["f_MHz"] / y["f_MHz"] - 1) > 0.001:
                ce, ps = cmos_at(c["dir"], y["f_MHz"])
                cf = (f" (run at {c['f_MHz']:.3f} MHz: {c['E_per_bit_per_stage_fJ']:.2f}; standing power "
                      f"{ps * 1e9:.1f} nW moved to {y['f_MHz']:.3f} MHz)")
        L.append(f"| {n}{rep} | {e:.2f} | {logic:.3f} | {y['f_MHz']:.3f} | {y['P_total_uW']:.2f} | "
                 f"{100 * y['efficiency']:.2f} % | {'not finished' if not c else f'{ce:.2f}{cf}'} | "
                 f"{'' if not c else f'{e / ce:.2f}'} |")
        (pts_r if x["extra_stages"] else pts_p).append((n, e))
        if c:
            pts_c.append((n, ce))
    x = load(p("chain32", "system_rep128", "system.json"))
    if x and "E_per_bit_per_stage_fJ" in x.get("system", {}):
        pts_r.append((128, x["system"]["E_per_bit_per_stage_fJ"]))
        y = x["system"]
        L.append(f"| 128 (32 extracted + 96 represented, L = {x['L_H'] * 1e3:.4g} mH) | {y['E_per_bit_per_stage_fJ']:.2f} | | "
                 f"{y['f_MHz']:.3f} | {y['P_total_uW']:.2f} | | {'not finished' if not cm[128] else ''} | |")
    if pts_r:
        pts_r += [q for q in pts_p if q[0] == 32]
    L.append("")
    series = [("PFAL system, extracted", pts_p)]
    if pts_r:
        series.append(("PFAL system, extracted + replicated stage load", pts_r))
    series.append(("kit dfrbp_1 register, extracted", pts_c))
    series = [s for s in series if s[1]]
    if series:
        loglog_plot(os.path.join(ROOT, "reports", "chain-energy.png"), series)
        L += ["![energy per bit per stage against stages](chain-energy.png)", ""]

    # ---- representation
    st = load(p("chain_stage_load.json"))
    r128 = load(p("chain32", "system_rep128", "system.json"))
    if st:
        L += ["## The per-stage load, replicated", "",
              f"flow/chain/energy.py: what one more stage adds to its phase line, from the load steps of chain{st['stages'][0]} and "
              f"chain{st['stages'][1]}: Ce_s {', '.join(f'{x * 1e15:.2f}' for x in st['Ce_s_F'])} fF (PC0..PC3) and "
              f"{st['E_s_fJ']:.3f} fJ per cycle ({st['Re_s_ohm'][0] / 1e6:.1f} Mohm on its line at {st['f_mhz']:g} MHz).",
              "`system.py --extra-stages K --stage-load` hangs K/4 of them on each line as one capacitor and one resistor."]
        if r128 and "E_per_bit_per_stage_fJ" in r128.get("system", {}) and not (sysr[128] and "system" in sysr[128]):
            L += ["", f"32 extracted + 96 represented stages (L = {r128['L_H'] * 1e3:.4g} mH): "
                  f"{r128['system']['E_per_bit_per_stage_fJ']:.2f} fJ per bit per stage at {r128['system']['f_MHz']:.3f} MHz. "
                  "The full 128-stage extraction's run (the same L) did not finish in this session, so the 5 % check is not shown."]
        if r128 and sysr[128] and "system" in r128 and "E_per_bit_per_stage_fJ" in r128.get("system", {}):
            e1, e2 = r128["system"]["E_per_bit_per_stage_fJ"], sysr[128]["system"]["E_per_bit_per_stage_fJ"]
            f1, f2 = r128["system"]["f_MHz"], sysr[128]["system"]["f_MHz"]
            L += ["", "| 128 stages | energy per bit per stage (fJ) | f (MHz) |", "|---|---|---|",
                  f"| 128 extracted | {e2:.2f} | {f2:.3f} |",
                  f"| 32 extracted + 96 represented (same L) | {e1:.2f} | {f1:.3f} |",
                  f"| difference | {pct(e1, e2):+.2f} % (limit 5 %: {'met' if abs(pct(e1, e2)) <= 5 else 'NOT met'}) | {pct(f1, f2):+.2f} % |"]
        L.append("")

    # ---- convergence
    L += ["## Simulator options and their convergence", "",
          f"`conv`: `.options method=gear reltol={CONV['reltol']:g} {ABS}`, largest time step T/{CONV['steps']};",
          f"`half`: reltol and the largest step halved ({HALF['reltol']:g}, T/{HALF['steps']}). Every figure must move by less "
          "than 1 %. (A chain's `half` run takes Eq. (2)'s L to 7 digits from its `conv` run.)", "",
          "| run | figure | conv | half | moved |", "|---|---|---|---|---|"]
    conv_rows = []
    for n in (8, 32):
        h, c_ = load(p(f"chain{n}", "system_half", "system.json")), sysr[n]
        if c_ and h and "E_dc_per_cycle_fJ" in h.get("system", {}):
            for fig, k in (("energy per cycle from VDD (fJ)", "E_dc_per_cycle_fJ"), ("frequency (MHz)", "f_MHz"),
                           ("lowest line voltage after the ramp (V)", "swing_after_ramp_V")):
                v1, v2 = c_["system"][k], h["system"][k]
                if isinstance(v1, list):
                    v1, v2 = v1[0], v2[0]
                conv_rows.append(abs(pct(v2, v1)))
                L.append(f"| PFAL chain{n} system | {fig} | {v1:.4g} | {v2:.4g} | {pct(v2, v1):+.3f} % |")
    for n, (s1, s2) in ((n, q) for n in (8, 32) for q in (("sim_conv", "sim_half"), ("sim_conv8", "sim_half8"))):
        c1, c2 = load(p(f"cmos_reg{n}", s1, "cmos.json")), load(p(f"cmos_reg{n}", s2, "cmos.json"))
        if c1 and c2:
            v1, v2 = c1["E_per_cycle_fJ"], c2["E_per_cycle_fJ"]
            conv_rows.append(abs(pct(v2, v1)))
            L.append(f"| kit register cmos_reg{n} | energy per cycle (fJ) | {v1:.2f} | {v2:.2f} | {pct(v2, v1):+.3f} % |")
    dflt = load(p("cmos_reg32", "sim_default", "cmos.json"))
    c32 = cm[32]
    if dflt and c32:
        L += ["", f"For reference, ngspice's default options (reltol 1e-3, T/500) put the kit register at "
              f"{dflt['E_per_cycle_fJ']:.1f} fJ per cycle, {pct(dflt['E_per_cycle_fJ'], c32['E_per_cycle_fJ']):+.1f} % from `conv`."]
    L.append("")

    x = load(p("chain512", "summary.json"))
    if x and not load(p("chain512", "system", "system.json")) and not load(p("chain512", "system_L", "system.json")):
        L += ["chain512 is built and signed off (table above) and extracted (4004 devices, about 3300 instances after",
              "merging), but its whole-system run was stopped unfinished in this session (the shared machine ran at a load",
              "of 80 to 180); `make chain-system-512` runs it."]
        r5 = load(p("chain128", "system_rep512", "system.json"))
        if r5 and not r5.get("ring", {}).get("osc"):
            lv = ", ".join(f"{v:.2f}" for v in r5["ring"]["levels_V"])
            L += [f"Represented instead (chain128 with 384 replicated stage loads, L = {r5['L_H'] * 1e3:.4g} mH from Eq. (2)),",
                  f"the ring does not start from the supply ramp: it latches with PC0..PC3 at {lv} V (not investigated",
                  "further; a likely cause: pcg_start's 5 to 13 ns kick on PC0 is too weak for a line of about 2.2 pF).",
                  "No 512-stage figure is measured."]
        L.append("")

    # ---- targets
    L += ["## Targets (issue 13)", ""]
    if s32 and "system" in s32 and cm[32]:
        e, c = s32["system"]["E_per_bit_per_stage_fJ"], cm[32]["E_per_bit_per_stage_fJ"]
        L.append(f"- 32 stages below the kit register from VDD alone: {e:.2f} against {c:.2f} fJ per bit per stage: "
                 f"{'met' if e < c else 'not met'} ({e / c:.2f} times).")
    x512 = sysr[512] or load(p("chain128", "system_rep512", "system.json"))
    c512 = cm[512] or cm[128]
    if x512 and "system" in x512 and "E_per_bit_per_stage_fJ" in x512["system"] and c512:
        e = x512["system"]["E_per_bit_per_stage_fJ"]
        how = "extracted" if not x512["extra_stages"] else f"{x512['extracted_stages']} extracted + {x512['extra_stages']} represented"
        L.append(f"- Moonshot, 512 stages at most 1/10 of the kit register: {e:.2f} fJ per bit per stage ({how}) against "
                 f"{c512['E_per_bit_per_stage_fJ']:.2f} fJ (kit register, {c512['stages']} stages): {e / c512['E_per_bit_per_stage_fJ']:.2f} times; "
                 f"{'met' if e <= c512['E_per_bit_per_stage_fJ'] / 10 else 'not met'}.")
    else:
        L.append("- Moonshot, 512 stages at most 1/10 of the kit register: not measured (above).")
    if sysr[128] and "system" in sysr[128] and cm[128]:
        e, c = sysr[128]["system"]["E_per_bit_per_stage_fJ"], cm[128]["E_per_bit_per_stage_fJ"]
        L.append(f"- 128 stages: {e:.2f} against {c:.2f} fJ per bit per stage ({e / c:.2f} times).")
    L.append("")

    # ---- fault
    fl = load(p("chain8_fault", "system", "system.json"))
    if fl:
        how = ("the ring does not oscillate" if not fl.get("ring", {}).get("osc") else
               f"the pattern comes out wrong: {fl['system'].get('bits_right')}/{len(fl['system'].get('want', []))} bits right"
               if not fl["system"].get("pattern_ok") else "NOT caught")
        L += ["## Planted fault", "",
              "`flow/chain/run.py --stages 8 --fault-stage 2`: stage 2's Via2 lands on PC3's track instead of PC2's. The",
              f"system simulation (the test's options: ngspice defaults) catches it: {how}. (The kit's LVS catches it too.)", ""]

    # ---- phase plot
    if s32 and s32.get("waves") and os.path.isfile(s32["waves"]):
        t, cols = pcglib.read_wrdata(s32["waves"])
        f = s32["system"]["f_MHz"] * 1e6
        i0 = next(i for i, x in enumerate(t) if x >= t[-1] - 4 / f)
        png.plot(os.path.join(ROOT, "reports", "chain-phases.png"), t[i0:],
                 [(f"PC{k}", cols[k][i0:]) for k in range(4)], -0.4, 1.6, hlines=(0.0, 1.2), w=640, h=300)
        L += ["![phases](chain-phases.png)", "",
              "chain32 at typ, the last four periods (x in us from the plot's start; dashed: 0 V and VDD).", ""]
    tmp = a.out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(L) + "\n")
    os.replace(tmp, a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
