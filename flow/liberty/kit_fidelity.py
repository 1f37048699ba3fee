#!/usr/bin/env python3
"""The project's CMOS characteriser against the kit's Liberty (issue 16): `make kit-fidelity`.

  kit_fidelity.py [--cells sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_lgcp_1] [--light] [--kit-lib FILE]
                  [--work build/kit-fidelity] [--report reports/kit-fidelity.md] [--jobs N]
                  [--tables JSON] [--perturb PIN:FACTOR]

The kit cells are characterised at typ by the project's own code (flow/liberty/char2: char.run_all with the benches
of kitcells.py: drivers, options, measurements and energy split of cells.py / common.py) from the
kit's netlist, and every table point is compared with the kit's Liberty
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, or --kit-lib):

- delay and transition (cell_rise/fall, rise/fall_transition): median |error| < 2 %, worst < 5 %;
- internal power per cycle (rise_power + fall_power of the arc, the kit's split): within 10 % at
  every point (the per-edge errors are reported too);
- the input slew measured at the pin against the table's (driver calibration; reported);
- without --light: pin capacitance of the related pins and leakage of the states run (reported).

--light: the three arcs only (the CI check, tests/checks/kit_fidelity.py). --tables: compare a
characterisation saved by an earlier run (no simulation). --perturb PIN:FACTOR: a damaged bench,
the driver capacitors of PIN scaled by FACTOR after calibration (planted fault).
Exit 0 when every figure is met, 1 when one is not, 2 on bad input.
"""
import argparse
import json
import os
import statistics
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)                          # libparse
sys.path.insert(0, os.path.join(HERE, "char2"))   # the characteriser under test (char2/: common, cells, char)
import common as C  # noqa: E402

KIT_LIB = os.path.join(C.KIT_LIB_DIR, "sg13g2_stdcell_typ_1p20V_25C.lib")
CELLS = ["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_lgcp_1"]
# arc record name -> (output pin, related pin, kit timing_type or None)
ARCS = {"A_Y": ("Y", "A", None), "CLK_Q": ("Q", "CLK", "rising_edge"), "CLK_GCLK": ("GCLK", "CLK", None)}
LIMITS = {"median": 2.0, "worst": 5.0, "power_cycle": 10.0}


NOTES = """## What the comparison shows (2026-12-16)

- **Inputs.** With ideal ramps the same comparison gave delays worst -16.7 % and transitions
  -25.7 % (issue 16); with the driver-shaped inputs inv_1 and lgcp_1 are within 4.6 % everywhere
  and the median over all three cells is under 1 %. dfrbp_1's worst points are Q's rise
  transitions at the smallest load (18.7 vs 21.5 ps at 2.5 ns input slew, 17.8 vs 20.1 ps at
  18.6 ps): the output stage's own edge, whatever the input's shape; its median is 1.7 %.
- **Energy split.** The kit books per edge V (Q_VDD + Q_VSS) / 2 - C_L V^2 / 2 and leaves the
  related pin's passive energy (the pin toggling with no output change) on that pin: lgcp_1's GCLK
  arc matches per cycle within 8 % only with its CLK pin's energy taken off (without it: +110 %).
  inv_1 has no passive state; its per-cycle energy matches (median 3.7 %) except at the largest
  loads, where the kit's figures are lower by about 0.3 % of C_L V^2 / 2 (at 0.3 pF 4.0 vs 2.7 fJ of
  a 432 fJ cycle): consistent with an energy window that ends before the load is fully charged;
  ending ours where the output is within 0.1 % of its rail halves that gap, no more (not used).
  dfrbp_1's Q arcs in the kit grow by 0.72 fJ per fF of load = V^2 / 2: there the kit does not take
  the load's energy off; that split is not matched (per cycle -54 % median).
- **Leakage** includes the gate current of the inputs held high, as the kit's does (at typ a fifth
  to a third of a small cell's total; at 125 C subthreshold current dominates): -3.6 .. -6.9 %.
- **Pin capacitance** (ours: the pin's charge over the whole edge / V, output switching, smallest
  load) is 24-33 % above the kit's; the kit's value lies inside its own range, which spans
  output-load and slew conditions: its measurement window is not known here.
- **Not compared / not built:** setup, hold, min_pulse_width, recovery/removal (the characteriser
  has setup/hold; min_pulse_width and recovery/removal are not built); the slow and fast corners.
- lib/liberty (the project's CMOS cells) is still characterised by flow/liberty/char.py (ideal
  ramps, the older split): regenerating it with char2 is listed in reports/unmet.csv.
"""


def fail(msg):
    print(msg, file=sys.stderr)
    raise SystemExit(2)


def kit_tables(lib, cell, out, rel, ttype):
    import libparse as L
    c = L.cell(lib, cell)
    pins = L.sub(c, "pin", out)
    if not pins:
        raise KeyError(f"{cell}: no pin {out}")
    tg = [t for t in L.timing(pins[0], rel) if t["attrs"].get("timing_type", "combinational") ==
          (ttype or "combinational")]
    if not tg:
        raise KeyError(f"{cell}/{out}: no timing arc from {rel}")
    res = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = L.sub(tg[0], name)
        if g:
            res[name] = L.table(g[0])
    ip = [g for g in L.sub(pins[0], "internal_power") if g["attrs"].get("related_pin") == rel
          and "when" not in g["attrs"]]
    if not ip:
        raise KeyError(f"{cell}/{out}: no internal_power from {rel}")
    for name in ("rise_power", "fall_power"):
        res[name] = L.table(L.sub(ip[0], name)[0])
    rp = L.sub(c, "pin", rel)[0]["attrs"]
    res["cap"] = {"rise": float(rp["rise_capacitance"]), "fall": float(rp["fall_capacitance"])}
    res["leak"] = {g["attrs"].get("when", ""): float(g["attrs"]["value"]) for g in L.sub(c, "leakage_power")}
    return res


def pct(a, b):
    return 100.0 * (a / b - 1.0)


def compare(data, lib):
    """-> (rows of the report, figures dict, list of failures)"""
    rows, fails = [], []
    timing_err, power_err, edge_err, slew_dev = [], [], [], []
    per_cell = {}
    extra = []
    for cell, recs in sorted(data["results"]["typ"].items()):
        for r in recs:
            if r["kind"] == "leakage":
                arc = next(a_ for a_ in ARCS if a_ in {x.get("name") for x in recs})
                k = kit_tables(lib, cell, *ARCS[arc])["leak"]
                for when, v in r["states"]:
                    ours = set(when.split("&"))
                    names = {w.lstrip("!") for w in ours}
                    match = []
                    for kw, kv in k.items():
                        lits = {t.strip() for t in kw.replace("(", "").replace(")", "").replace("*", "&").split("&")}
                        if {t for t in lits if t.lstrip("!") in names} == ours:
                            match.append(kv)
                    if match:
                        kv = sum(match) / len(match)
                        extra.append(f"| {cell} | leakage {when} (pW; kit: mean of {len(match)} state(s)) | {v:.2f} | "
                                     f"{kv:.2f} | {pct(v, kv):+.1f} % |")
            if r["kind"] != "arc" or r["name"] not in ARCS:
                continue
            out, rel, ttype = ARCS[r["name"]]
            try:
                k = kit_tables(lib, cell, out, rel, ttype)
            except (KeyError, IndexError) as e:
                fails.append(f"{cell}: the kit Liberty lacks {e}")
                continue
            errs = []
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if name not in r["tables"] or name not in k:
                    if name in k or name in r["tables"]:
                        fails.append(f"{cell} {r['name']}: {name} only on one side")
                    continue
                i1, i2, kv = k[name]
                ours = r["tables"][name]
                if (i1, i2) != (C.SLEW, C.LOAD):
                    fails.append(f"{cell} {name}: the kit's indices differ from the characteriser's")
                    continue
                for i in range(7):
                    for j in range(7):
                        e = pct(ours[i][j], kv[i][j])
                        errs.append((abs(e), e, name, C.SLEW[i], C.LOAD[j], ours[i][j], kv[i][j]))
            timing_err += [e[0] for e in errs]
            worst = max(errs) if errs else None
            pe = []
            for i in range(7):
                for j in range(7):
                    o = r["tables"]["rise_power"][i][j] + r["tables"]["fall_power"][i][j]
                    kk = k["rise_power"][2][i][j] + k["fall_power"][2][i][j]
                    pe.append((abs(pct(o, kk)), pct(o, kk), C.SLEW[i], C.LOAD[j], o, kk))
                    for nm in ("rise_power", "fall_power"):
                        edge_err.append(abs(r["tables"][nm][i][j] - k[nm][2][i][j]))
            power_err += [e[0] for e in pe]
            for nm, tab in r.get("in_slew", {}).items():
                for i in range(7):
                    for j in range(7):
                        if tab[i][j] is not None:
                            slew_dev.append(abs(pct(tab[i][j], C.SLEW[i])))
            med = statistics.median(e[0] for e in errs)
            pw = max(pe)
            per_cell[cell] = {"median": med, "worst": worst[0], "power_cycle": pw[0]}
            rows.append(f"| {cell} | {rel}->{out} | {len(errs)} | {med:.2f} % | {worst[1]:+.2f} % ({worst[2]} at "
                        f"{worst[3]} ns, {worst[4]} pF: {worst[5]:.4f} vs {worst[6]:.4f}) | "
                        f"{statistics.median(e[0] for e in pe):.1f} % | {pw[1]:+.1f} % ({pw[2]} ns, {pw[3]} pF: "
                        f"{pw[4] * 1e3:.3f} vs {pw[5] * 1e3:.3f} fJ) |")
            for d in ("rise", "fall"):
                if r["cap"][d]:
                    v = statistics.mean(r["cap"][d])
                    extra.append(f"| {cell} | {rel} {d}_capacitance (pF) | {v:.5f} | {k['cap'][d]:.5f} | "
                                 f"{pct(v, k['cap'][d]):+.1f} % |")
    fig = {}
    if timing_err:
        fig = {"cells": per_cell, "median": statistics.median(timing_err), "worst": max(timing_err), "power_cycle": max(power_err),
               "power_cycle_median": statistics.median(power_err), "edge_abs_fj_median": statistics.median(edge_err) * 1e3,
               "slew_dev_worst": max(slew_dev) if slew_dev else None, "points": len(timing_err)}
        if fig["median"] >= LIMITS["median"]:
            fails.append(f"delay/transition median |error| {fig['median']:.2f} % (limit {LIMITS['median']} %)")
        if fig["worst"] >= LIMITS["worst"]:
            fails.append(f"delay/transition worst |error| {fig['worst']:.2f} % (limit {LIMITS['worst']} %)")
        if fig["power_cycle"] >= LIMITS["power_cycle"]:
            fails.append(f"internal power per cycle worst |error| {fig['power_cycle']:.1f} % (limit {LIMITS['power_cycle']} %)")
    else:
        fails.append("no arc compared")
    return rows, extra, fig, fails


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--light", action="store_true")
    ap.add_argument("--kit-lib", default=KIT_LIB)
    ap.add_argument("--work", default=os.path.join(C.ROOT, "build", "kit-fidelity"))
    ap.add_argument("--report")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--tables", help="a characterisation JSON of an earlier run (no simulation)")
    ap.add_argument("--perturb", help="PIN:FACTOR: scale that pin's driver capacitors after calibration")
    ap.add_argument("--converge", action="store_true",
                    help="reltol and every step limit halved (the convergence check compares the tables)")
    ap.add_argument("--json", help="write the figures (per cell and overall) here")
    a = ap.parse_args()
    import libparse as L
    if not os.path.isfile(a.kit_lib):
        fail(f"kit_fidelity.py: {a.kit_lib} missing")
    try:
        lib = L.read(a.kit_lib)
    except (ValueError, IndexError) as e:
        fail(f"kit_fidelity.py: {a.kit_lib}: not readable as Liberty ({e})")
    cells = a.cells.split(",")
    bad = [c for c in cells if c not in CELLS]
    if bad:
        fail(f"kit_fidelity.py: unknown cell {bad[0]} ({', '.join(CELLS)})")
    t0 = time.time()
    if a.tables:
        if not os.path.isfile(a.tables):
            fail(f"kit_fidelity.py: {a.tables} missing")
        data = json.load(open(a.tables))
    else:
        import char
        import kitcells as K
        import cells as CE
        if a.perturb:
            try:
                pin, fac = a.perturb.split(":")
                CE.PERTURB[pin] = float(fac)
            except ValueError:
                fail(f"kit_fidelity.py: --perturb {a.perturb!r}: want PIN:FACTOR")
        if a.converge:
            C.SIM_OPTS["reltol"] = C.SIM_OPTS["reltol"] / 2
            C.TMAX_SCALE = 0.5
        data = char.run_all(cells, ["typ"], a.jobs, os.path.join(a.work, "sim"), None, log=lambda m: None,
                            celldef=K.CELLDEF, tasks=K.tasks(a.light))
        os.makedirs(a.work, exist_ok=True)
        with open(os.path.join(a.work, "tables.json"), "w") as f:
            json.dump(data, f, indent=0)
    wall = time.time() - t0 if not a.tables else data["meta"]["wall_s"]
    try:
        rows, extra, fig, fails = compare(data, lib)
    except (KeyError, IndexError, ValueError) as e:
        print(f"kit_fidelity.py: {a.kit_lib}: {e}", file=sys.stderr)
        return 1
    m = data["meta"]
    summary = (f"kit fidelity: {fig.get('points', 0)} delay/transition points, median |err| {fig.get('median', float('nan')):.2f} %, "
               f"worst {fig.get('worst', float('nan')):.2f} %; internal power per cycle worst {fig.get('power_cycle', float('nan')):.1f} % "
               f"(median {fig.get('power_cycle_median', float('nan')):.1f} %); {m['points']} points in {wall:.0f} s")
    print(summary)
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"figures": fig, "fails": fails}, f, indent=1)
    for f_ in fails:
        print("FAIL " + f_)
    if a.report:
        lines = ["# Kit fidelity: the project's CMOS characteriser on kit cells against the kit's Liberty", "",
                 "`make kit-fidelity` (flow/liberty/kit_fidelity.py): sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_lgcp_1",
                 "characterised at typ (mos_tt, 1.20 V, 25 C) by the project's characteriser in its next version",
                 "(flow/liberty/char2: char.py, cells.py, common.py; benches of these cells in kitcells.py; lib/liberty",
                 "is still made by flow/liberty/char.py, see below) from the kit's netlist",
                 "(sg13g2_stdcell.spice, schematic), and compared point by point with",
                 f"{os.path.relpath(a.kit_lib, C.PDK_ROOT) if a.kit_lib.startswith(C.PDK_ROOT) else a.kit_lib} (in $PDK_ROOT).",
                 f"Inputs: driver-shaped ({C.DRIVER} from a {C.SRC_RAMP * 1000:.0f} ps source, capacitor calibrated per pin,",
                 "direction and slew; slew 20-80 % at the pin); delays 50-50 % from the pin; ngspice",
                 f"`{C.options_line()}`, {m['ngspice']}. Internal energy per edge: V (Q_VDD + Q_VSS) / 2 -",
                 "C_L V^2 / 2 (docs/characterisation.md). Run: " + time.strftime("%Y-%m-%d", time.gmtime()) +
                 f", {m['points']} simulation points, {wall:.0f} s wall on {a.jobs} jobs.", "",
                 "| figure | target | measured | met |", "|---|---|---|---|",
                 f"| delay and transition, median abs error | < {LIMITS['median']} % | {fig.get('median', float('nan')):.2f} % | "
                 f"{'yes' if fig.get('median', 99) < LIMITS['median'] else 'no'} |",
                 f"| delay and transition, worst abs error | < {LIMITS['worst']} % | {fig.get('worst', float('nan')):.2f} % | "
                 f"{'yes' if fig.get('worst', 99) < LIMITS['worst'] else 'no'} |",
                 f"| internal power per cycle (rise + fall), worst abs error | < {LIMITS['power_cycle']} % | "
                 f"{fig.get('power_cycle', float('nan')):.1f} % (median {fig.get('power_cycle_median', float('nan')):.1f} %) | "
                 f"{'yes' if fig.get('power_cycle', 99) < LIMITS['power_cycle'] else 'no'} |",
                 f"| internal power per edge, median abs difference | (reported) | {fig.get('edge_abs_fj_median', float('nan')):.3f} fJ | - |",
                 f"| input slew at the pin vs the table, worst | (calibration {C.CAL_TOL * 100:.1f} %) | "
                 f"{fig.get('slew_dev_worst') or float('nan'):.2f} % | - |", "",
                 "| cell | arc | points | median abs err | worst (table, slew, load: ours vs kit) | power/cycle median | power/cycle worst (ours vs kit) |",
                 "|---|---|---|---|---|---|---|"] + rows
        if extra:
            lines += ["", "| cell | figure | ours | kit | difference |", "|---|---|---|---|---|"] + extra
        lines += ["", NOTES]
        with open(a.report + ".tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(a.report + ".tmp", a.report)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
