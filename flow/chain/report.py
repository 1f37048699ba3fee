#!/usr/bin/env python3
"""reports/chain.md from the chain runs (flow/chain/run.py, flow/chain/system.py): build and
sign-off, the extracted load, Eq. (2), the system simulation with the generator, the kit CMOS
shift register beside it, the planted fault, and two small plots. Needs matplotlib (build/venv).

  report.py [--chains build/chain8,build/chain32] [--system build/chain32/system]
            [--fault build/chain8_fault/system] [--out reports/chain.md]
"""
import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "pcg"))
import pcglib  # noqa: E402


def load(path):
    with open(path) as f:
        return json.load(f)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--chains", default="build/chain8,build/chain32")
    ap.add_argument("--system", default="build/chain32/system")
    ap.add_argument("--fault", default="build/chain8_fault/system")
    ap.add_argument("--lengths", default="build/chain8/system,build/chain32/system",
                    help="system runs of several lengths, for the energy-per-bit comparison")
    ap.add_argument("--out", default="reports/chain.md")
    a = ap.parse_args()
    os.chdir(ROOT)
    s = load(os.path.join(a.system, "system.json"))
    L = ["# The chain: a PFAL shift register with its on-chip four-phase generator", "",
         "Regenerate: `make chain32 chain-system chain-report` (flow/chain/). The chain is placed and pre-wired by",
         "construction (`etchphase chain`: stages, taps, the generator's drivers and clamps, if_sync, if_sense; the",
         "phase tracks' Via2 drops, the Metal4 straps of VSS, VDD and PC0..PC3), OpenROAD routes the data nets,",
         "KLayout merges, the kit's DRC and LVS sign off, Magic extracts, ngspice simulates the whole system.", "",
         "## Build and sign-off", "",
         "| chain | construct | OpenROAD route | kit DRC (all rules, --no_density) | kit LVS | total |",
         "|---|---|---|---|---|---|"]
    for c in a.chains.split(","):
        p = os.path.join(c, "summary.json")
        if not os.path.isfile(p):
            continue
        x = load(p)
        L.append(f"| {os.path.basename(c)} | {x['construct'].split(';')[0].split(': ', 1)[1]} | "
                 f"{x['route_violations']} violations, {x['route_s']} s | {x['drc_violations']} violations, {x['drc_s']} s | "
                 f"{x['lvs']}, {x['lvs_s']} s | {x['total_s']} s |")
    ld, eq, sy = s.get("load", {}), s.get("eq2", {}), s.get("system", {})
    n = s["stages"]
    L += ["", f"## Extracted load of each phase ({s['chain']}, {s['corner']}; {s['extractor'].split(',')[0]})", "",
          f"The chain on four ideal trapezoidal clocks at {ld.get('f_mhz')} MHz: Ce is the charge a phase line takes on its",
          "rising ramp over the supply; Re the resistance that would dissipate the energy the line takes per cycle",
          "(Re = Vrms^2 / P). Each line carries its stages, its clamp, the drivers' inputs and its share of the wiring.", "",
          "| phase | Ce (fF) | energy per cycle (fJ) | Re (Mohm) |", "|---|---|---|---|"]
    # Re per line from the four lines' total (the lines hand energy to each other through their
    # coupling, so one line's own figure is not its dissipation; see flow/chain/system.py).
    import math
    vrms2 = 5 / 12 * 1.2 ** 2  # a 0..VDD trapezoid with quarter ramps
    e_tot = sum(ld["E_phase_fJ"]) * 1e-15
    f_ld = ld["f_mhz"] * 1e6
    re_tot = vrms2 / (e_tot / 4 * f_ld)
    for k in range(4):
        L.append(f"| PC{k} | {ld['Ce_fF'][k]:.1f} | {ld['E_phase_fJ'][k]:.3f} | {re_tot / 1e6:.2f} |")
    L += ["", f"The four lines together take {e_tot * 1e15:.2f} fJ per cycle. One line's own figure can be negative: the",
          "four tracks run side by side through every cell, and their coupling hands energy from phase to phase",
          "every cycle without dissipating it. Re is therefore taken from the total, a quarter per line."]
    rds = eq["rds_ohm"]
    cm = eq["Ce_fF"] * 1e-15
    f_of = lambda Lh, C, R: math.sqrt((rds + R) / (R * C * Lh)) / (2 * math.pi)
    eq["Re_Mohm"] = re_tot / 1e6
    eq["f0_1mH_chain_MHz"] = f_of(1e-3, cm, re_tot) / 1e6
    l_used = s["L_H"]
    eq["L_for"] = {f"{f}MHz": (rds + re_tot) / (re_tot * cm * (2 * math.pi * f * 1e6) ** 2) for f in (1, 3, 10)}
    L += ["", "## Eq. (2) with the extracted load", "",
          "refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt line 56, full form, r_ds from pcg_drv's operating",
          f"point (flow/pcg/eq2.py): r_ds = {eq['rds_ohm']:.4g} ohm.", "",
          "| case | L | Ce | Re | f0 |", "|---|---|---|---|---|",
          f"| the paper's | 1 mH | 500 fF | 2 Mohm | {eq['f0_1mH_500fF_MHz']:.3f} MHz |",
          f"| this chain | 1 mH | {eq['Ce_fF']:.1f} fF | {eq['Re_Mohm']:.2f} Mohm | {eq['f0_1mH_chain_MHz']:.2f} MHz |"]
    for f, v in eq["L_for"].items():
        L.append(f"| this chain at {f} | {v * 1e3:.3f} mH | {eq['Ce_fF']:.1f} fF | {eq['Re_Mohm']:.2f} Mohm | {f} |")
    L += ["", f"Chosen: {ld.get('f_mhz')} MHz. Why: with the chain's own load ({eq['Ce_fF']:.0f} fF per phase), 1 MHz would need",
          f"{eq['L_for']['1MHz'] * 1e3:.0f} mH per phase and 3 MHz {eq['L_for']['3MHz'] * 1e3:.0f} mH; 10 MHz is the highest of the three",
          "characterised frequencies and needs the smallest external inductors, and the cells are still adiabatic",
          "there (docs/datasheets: pfal_buf_x1 0.47 fJ per cycle at 10 MHz against 0.30 at 1 MHz).",
          (f"The run used L = {l_used * 1e3:.3f} mH per phase, Eq. (2)'s value." if abs(l_used / eq["L_for"]["10MHz"] - 1) < 2e-3
           else f"The run used L = {l_used * 1e3:.3f} mH per phase, where Eq. (2) with this load asks "
                f"{eq['L_for']['10MHz'] * 1e3:.3f} mH."),
          f"The ring ran at {sy['f_MHz']:.3f} MHz: below Eq. (2), which knows neither the clamps nor the drivers' own "
          "capacitance.", "",
          "## The system", "",
          f"ngspice: the extracted routed chain (its {n} stages, if_sync, if_sense, the four pcg_drv and pcg_clamp_gs), four",
          "ideal inductors from LX_k to PC_k, VDD 1.2 V, the ring started with PC0 at VDD (uic), a pseudo-random",
          "bit pattern into DIN, timed to the measured ring (each bit changes while PC3 waits). The pattern must",
          f"leave if_sense (DOUT) {n // 4} cycles later, bit for bit. The kit register gets the same pattern on a clock",
          "of the ring's frequency; it must pass it too (the last Q, bit for bit), and its energy is taken over the cycles",
          "in which every flip-flop holds pattern data, after the pattern has filled it.", "",
          "| | PFAL chain with its generator | kit CMOS shift register |", "|---|---|---|"]
    cm = s.get("cmos", {})
    cm_pattern = (("correct" if cm["pattern_ok"] else "WRONG") + f": {cm['bits_right']}/{cm['bits']} bits"
                  if "pattern_ok" in cm else "not checked")
    L += [f"| circuit | {n} x pfal_buf_x1 + if_sync + if_sense + 4 pcg_drv + 4 pcg_clamp_gs | {cm.get('cells', 'not run')} |",
          f"| data rate | {sy['f_MHz']:.3f} MHz (the ring's own frequency) | {cm.get('f_MHz', float('nan')):.3f} MHz |",
          f"| pattern | {'correct' if sy['pattern_ok'] else 'WRONG'}: {sum(g == w for g, w in zip(sy['got'], sy['want']))}/{len(sy['want'])} bits | {cm_pattern} |",
          f"| energy per cycle | {sy['E_dc_per_cycle_fJ']:.1f} fJ from VDD | {cm.get('E_per_cycle_fJ', float('nan')):.1f} fJ |",
          f"| energy per bit per stage | {sy['E_per_bit_per_stage_fJ']:.2f} fJ | {cm.get('E_per_bit_per_stage_fJ', float('nan')):.2f} fJ |",
          f"| total power | {sy['P_total_uW']:.2f} uW | {cm.get('P_total_uW', float('nan')):.2f} uW |",
          "", "| generator | value |", "|---|---|",
          f"| frequency | {sy['f_MHz']:.3f} MHz (Eq. (2): {ld.get('f_mhz')} MHz) |",
          f"| phase error | {sy['phase_err_deg']:.1f} deg, order {'PC0 -> PC1 -> PC2 -> PC3' if sy['order_ok'] else 'WRONG'} |",
          f"| swing | {sy['swing_V'][0]:.2f} .. {sy['swing_V'][1]:.2f} V |",
          f"| start-up | {sy['t_start_us']:.2f} us |",
          f"| efficiency | {100 * sy['efficiency']:.2f} % |",
          "", "Efficiency here: the energy the logic takes per cycle from ideal clocks at the same frequency (the load",
          f"step: {sum(ld['E_phase_fJ']):.2f} fJ) over the energy the system takes from VDD per cycle. The logic itself is",
          "adiabatic (a fraction of a fJ per stage); the generator is not: its inverters conduct through both devices",
          "around their switching point (Vtn + |Vtp| < 1.2 V), the clamps carry the inductor current while the lines",
          "overshoot, and if_sync, if_sense and the wells draw their own. Part of that cost is fixed and shared by the",
          "stages, so the energy per bit per stage falls with the chain length (next table).", ""]
    rows = []
    for d in a.lengths.split(","):
        p = os.path.join(d, "system.json")
        if os.path.isfile(p):
            x = load(p)
            if "system" in x and "cmos" in x:
                rows.append(x)
    if rows:
        L += ["## Energy per bit per stage against chain length", "",
              "| stages | PFAL + generator (fJ) | of which the logic (fJ) | kit CMOS dfrbp_1 (fJ) | frequency (MHz) |",
              "|---|---|---|---|---|"]
        for x in rows:
            logic = sum(x["load"]["E_phase_fJ"]) / x["stages"] if "load" in x else float("nan")
            L.append(f"| {x['stages']} | {x['system']['E_per_bit_per_stage_fJ']:.2f} | {logic:.2f} | "
                     f"{x['cmos']['E_per_bit_per_stage_fJ']:.2f} | {x['system']['f_MHz']:.3f} |")
        L.append("")
        if len(rows) >= 2:
            a_, b_ = rows[0], rows[-1]
            ea, eb = a_["system"]["E_dc_per_cycle_fJ"], b_["system"]["E_dc_per_cycle_fJ"]
            per = (eb - ea) / (b_["stages"] - a_["stages"])
            fixed = ea - per * a_["stages"]
            cm_ = b_["cmos"]["E_per_bit_per_stage_fJ"]
            cross = fixed / (cm_ - per) if cm_ > per else float("inf")
            L += [f"A straight line through the {a_['stages']}- and {b_['stages']}-stage runs: the system takes {fixed:.0f} fJ per cycle",
                  f"whatever its length (the generator at rest, if_sync, if_sense) and {per:.1f} fJ more per stage (the logic's",
                  f"own {logic:.2f} fJ and, mostly, the larger current the ring carries into a larger load). Against the kit's",
                  f"register ({cm_:.1f} fJ per bit per stage at {b_['stages']}), the PFAL system would break even at about "
                  f"{cross:.0f} stages; up to {b_['stages']} stages, as measured, it does not.", ""]
    if os.path.isfile(os.path.join(a.fault, "system.json")):
        fl = load(os.path.join(a.fault, "system.json"))["system"]
        L += ["## Planted fault", "",
              "`flow/chain/run.py --fault-stage 2`: stage 2's Via2 lands on PC3's track instead of PC2's. The system",
              f"simulation's pattern check fails: {sum(g == w for g, w in zip(fl['got'], fl['want']))}/{len(fl['want'])} bits right "
              f"({'caught' if not fl['pattern_ok'] else 'NOT caught'}). (The kit's LVS catches it too.)", ""]
    # plots
    t, cols = pcglib.read_wrdata(os.path.join(a.system, "system", "ring.dat"))
    f = sy["f_MHz"] * 1e6
    t_end = t[-1]
    sel = [i for i, x in enumerate(t) if x >= t_end - 3 / f]
    fig, ax = plt.subplots(figsize=(5.5, 2.6), dpi=100)
    for k in range(4):
        ax.plot([(t[i] - t[sel[0]]) * 1e9 for i in sel], [cols[k][i] for i in sel], linewidth=1, label=f"PC{k}")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{s['chain']}: the four phases from the on-chip ring, last 3 periods", fontsize=9)
    ax.legend(fontsize=7, ncol=4, loc="lower center")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "reports", "chain-phases.png"))
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(5.5, 2.4), dpi=100)
    ax.plot([x * 1e6 for x in t], cols[6], linewidth=0.8, label="DIN")
    ax.plot([x * 1e6 for x in t], [v + 1.4 for v in cols[5]], linewidth=0.8, label="DOUT (+1.4 V)")
    ax.set_xlabel("time (us)")
    ax.set_yticks([])
    ax.set_title(f"{s['chain']}: data in and out ({n // 4} cycles apart)", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "reports", "chain-data.png"))
    plt.close(fig)
    L += ["![phases](chain-phases.png)", "", "![data](chain-data.png)", ""]
    tmp = a.out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(L) + "\n")
    os.replace(tmp, a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
