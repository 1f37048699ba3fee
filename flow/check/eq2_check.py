#!/usr/bin/env python3
"""The values of Eq. (2) that the flow prints, checked (issue 20): Eq. (2) of
refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt (line 56) written here again, apart from
flow/pcg/pcglib.py (eq2) and flow/chain/system.py, and compared with

  pcg:   `etchphase pcg eq2` (flow/pcg/eq2.py: L = 1 mH, Ce = 500 fF, Re = 2 Mohm, r_ds from
         pcg_drv's operating point): its two f0 forms recomputed from its printed inputs, its r_ds
         from its printed gds; and the committed figures of reports/generator.md (the printed
         blocks per corner and the ring-metrics table row).
  chain: flow/chain/system.py's [load] and [eq2] lines (Ce per phase line, the four lines' energy,
         Re, Eq. (2)'s L for the target frequency): against flow/check/chain_load.py's independent
         bench on the same extracted netlist, and against the committed row of reports/chain.md.

    etchphase pcg eq2 [--corner slow] | eq2_check.py pcg --report reports/generator.md
    eq2_check.py chain --system-out SYSTEM.txt --independent LOAD.json --report reports/chain.md --chain chain8

Windows (each compare passes when |got - want| <= window):
  - a printed figure against the same figure computed here from other printed figures (f0 from
    r_ds, L, Ce, Re; r_ds from gds_n and gds_p; the chain's f0 from its printed L, r_ds, Ce, Re; the
    mean Ce from the four lines): the rounding bound, half a unit of the figure's last printed digit
    plus, for each input, the change of the computed value when that input moves by half a unit of
    its own last printed digit (%.4g figures: of their fourth significant digit). The pcg inputs L,
    Ce, Re are the command's own arguments (1 mH, 500 fF, 2 Mohm: exact as printed).
  - a printed figure against reports/generator.md: half a unit of the report's last digit (equal as
    printed).
  - pcg r_ds and g_mp + g_mn against their slopes measured by flow/check/drv_rds.py at the printed DC
    point: 0.1 % (measured 0.01..0.02 % apart at typ and slow; the printed four digits hold them to
    0.04 %).
  - chain Ce per line, printed vs the independent bench and vs reports/chain.md: 1.5 % (measured
    0.0..0.8 % apart between the two benches, and between ngspice's default tolerances (the test's)
    and the report's on chain8; the charge of a falling ramp taken for the rising one moves Ce by
    2.0..13 %).
  - chain L, printed vs Eq. (2) of the independent bench's Ce and Re, and vs reports/chain.md: 1.5 %
    (L goes with 1/Ce; Re enters through (r_ds + Re)/Re only).
  - chain energy of the four lines and Re, printed vs the independent bench and vs reports/chain.md:
    10 % (the lines' net energy is a small difference of the charge they move, about 75 of 1500 fJ
    a cycle: 73.3..78.5 fJ on chain8 across tolerance settings).

Exit 0 when every compare passes, 1 when one does not (a line per compare), 2 on bad input.
"""
import argparse
import json
import math
import re
import sys


class Bad(Exception):
    pass


# ---------------------------------------------------------------- Eq. (2), from the paper

def f0_full(rds, Re, Ce, L):
    """refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt line 56, first form:
    f0 = 1/(2 pi) * sqrt((r_ds + R_e) / (R_e C_e L))."""
    return 1.0 / (2.0 * math.pi) * math.sqrt((rds + Re) / (Re * Ce * L))


def f0_approx(Ce, L):
    """The same line, second form: f0 ~= 1/(2 pi) * sqrt(1 / (C_e L))."""
    return 1.0 / (2.0 * math.pi) * math.sqrt(1.0 / (Ce * L))


def L_for(f, rds, Re, Ce, f0=f0_full):
    """The inductance at which f0(rds, Re, Ce, L) = f, from the forward form alone: f0 goes with
    1/sqrt(L), so L = 1 H * (f0 at 1 H / f)^2."""
    return (f0(rds, Re, Ce, 1.0) / f) ** 2


# ---------------------------------------------------------------- what the flow prints

NUM = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _find(pattern, text, what):
    m = re.search(pattern, text, re.M)
    if not m:
        raise Bad(f"no {what} in the text ({pattern})")
    return m


def parse_pcg(text):
    """The figures of one `etchphase pcg eq2` output (or its copy in reports/generator.md), as
    printed: {name: (value, printed text)}."""
    out = {"corner": (_find(r"^corner (\w+):", text, "corner").group(1), None)}
    m = _find(rf"^inputs: L = {NUM} H, Ce = {NUM} F, Re = {NUM} ohm", text, "inputs line")
    for k, g in zip(("L", "Ce", "Re"), m.groups()):
        out[k] = (float(g), g)
    for dev, key in (("MN1", "gds_n"), ("MP1", "gds_p")):
        g = _find(rf"^\s*{dev}: gm = {NUM} S, gds = {NUM} S", text, f"{dev} line").group(2)
        out[key] = (float(g), g)
    m = _find(rf"^corner \w+: (\w+), VDD = {NUM} V, {NUM} C", text, "corner line")
    out["section"], out["vdd"], out["temp"] = (m.group(1), None), (float(m.group(2)), m.group(2)), (float(m.group(3)), m.group(3))
    g = _find(rf"^operating point .*: V = {NUM} V", text, "operating point line").group(1)
    out["vm"] = (float(g), g)
    for key, pat in (("rds", rf"r_ds = 1/\(gds_n \+ gds_p\) = {NUM} ohm"), ("gm", rf"g_mp \+ g_mn = {NUM} S"),
                     ("f_full", rf"^f0 full form .*= {NUM} MHz"), ("f_apx", rf"^f0 approximate .*= {NUM} MHz")):
        g = _find(pat, text, key).group(1)
        out[key] = (float(g), g)
    return out


def report_pcg(path):
    """reports/generator.md: {corner: parse_pcg(block)} for every printed Eq. (2) block, and
    {corner: {column: (full, approx) as printed}} from the ring-metrics table row."""
    text = open(path).read()
    blocks = {}
    for b in re.findall(r"```\n(Eq\. \(2\) for pcg_drv .*?)```", text, re.S):
        p = parse_pcg(b)
        blocks[p["corner"][0]] = p
    head = _find(r"^\|\s*\|(.*gs typ.*)\|\s*$", text, "ring-metrics table header").group(1)
    cols = [c.strip() for c in head.split("|")]
    row = _find(r"^\| Eq\. \(2\) full / approx \(MHz\) \|(.*)\|\s*$", text, "Eq. (2) table row").group(1)
    table = {}
    for col, cell in zip(cols, [c.strip() for c in row.split("|")]):
        m = re.fullmatch(rf"{NUM} / {NUM}", cell)
        if m and col.split()[-1] in ("typ", "slow"):
            table.setdefault(col.split()[-1], {})[col] = ((float(m.group(1)), m.group(1)), (float(m.group(2)), m.group(2)))
    if not blocks or not table:
        raise Bad(f"{path}: no Eq. (2) blocks or table row")
    return blocks, table


def parse_system(text):
    """system.py's [load] and [eq2] lines -> {Ce: [4 x fF], Ce_mean: fF, E_lines: fJ, rds: ohm,
    Re: Mohm, f: MHz, L: H}, each (value, printed text) (Ce per line: a list of them)."""
    m = _find(rf"^\[load\] Ce per phase {NUM}, {NUM}, {NUM}, {NUM} fF; the four lines take {NUM} fJ per cycle",
              text, "[load] line")
    out = {"Ce": [(float(g), g) for g in m.groups()[:4]], "E_lines": (float(m.group(5)), m.group(5))}
    m = _find(rf"^\[eq2\] \S+: r_ds {NUM} ohm, Ce {NUM} fF, Re {NUM} Mohm: L for {NUM} MHz = {NUM} mH", text,
              "[eq2] line")
    for k, g in zip(("rds", "Ce_mean", "Re", "f"), m.groups()[:4]):
        out[k] = (float(g), g)
    out["L"] = (float(m.group(5)) * 1e-3, m.group(5))
    return out


def report_chain(path, chain):
    """reports/chain.md's row of `chain` in the Eq. (2) table -> the same keys as parse_system
    (no rds, f; L in H)."""
    text = open(path).read()
    m = _find(rf"^\| {re.escape(chain)} \| {NUM}, {NUM}, {NUM}, {NUM} \| {NUM} \| {NUM} \| {NUM} \| {NUM} \|\s*$",
              text, f"{chain} row of the Eq. (2) table")
    g = m.groups()
    return {"Ce": [(float(x), x) for x in g[:4]], "E_lines": (float(g[4]), g[4]), "Re": (float(g[5]), g[5]),
            "L": (float(g[6]) * 1e-3, g[6]), "f_measured": (float(g[7]), g[7])}


# ---------------------------------------------------------------- the compares

# How each figure is printed: ("sig", n) n significant digits (%.ng), ("dec", n) n decimals.
PCG_FMT = {"L": ("sig", 4), "Ce": ("sig", 4), "Re": ("sig", 4), "rds": ("sig", 4), "gds_n": ("sig", 4),
           "gds_p": ("sig", 4), "gm": ("sig", 4), "f_full": ("dec", 4), "f_apx": ("dec", 4)}   # flow/pcg/eq2.py
SYS_FMT = {"Ce": ("dec", 1), "E_lines": ("dec", 2), "rds": ("sig", 4), "Ce_mean": ("dec", 1), "Re": ("dec", 2),
           "L_mH": ("sig", 7)}                                                        # flow/chain/system.py


def half_unit(value, fmt):
    """Half a unit of the last digit of value printed as fmt (PCG_FMT, SYS_FMT)."""
    kind, n = fmt
    if kind == "dec":
        return 0.5 * 10.0 ** -n
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - n + 1) if value else 0.0


def half_unit_text(printed):
    """Half a unit of the last digit of a number as written (a report's figure)."""
    m = re.fullmatch(r"[-+]?\d+(?:\.(\d*))?(?:[eE]([-+]?\d+))?", printed)
    if not m:
        raise Bad(f"not a number: {printed!r}")
    return 0.5 * 10.0 ** (int(m.group(2) or 0) - len(m.group(1) or ""))


def rounding(fn, args):
    """How far fn(*values) can move when each value moves by its half unit: args = [(value, half
    unit)], first order, each input alone, summed."""
    x = [a[0] for a in args]
    y = fn(*x)
    total = 0.0
    for i, (_, h) in enumerate(args):
        if h:
            moved = list(x)
            moved[i] += h
            total += abs(fn(*moved) - y)
    return total


class Compare:
    """One compare: label, got, want and its window (relative to want, or absolute); setter(figs, x)
    returns the printed figures moved so that got becomes x (for the planted cases, plant())."""

    def __init__(self, label, got, want, rel=None, abs_=None, setter=None):
        self.label, self.got, self.want, self.setter = label, got, want, setter
        self.window = rel * abs(want) if rel is not None else abs_
        self.how = f"{100 * rel:.4g} %" if rel is not None else f"{abs_:.3g} (rounding)"

    def ok(self):
        return abs(self.got - self.want) <= self.window

    def line(self):
        off = (self.got / self.want - 1) * 100 if self.want else float("nan")
        return (f"{'ok  ' if self.ok() else 'FAIL'} {self.label}: {self.got:.7g} vs {self.want:.7g} "
                f"({off:+.4f} %, window {self.how})")


def set_figure(key, index=None):
    """A setter for plant(): the printed figure `key` (index: of a list such as Ce) set to x."""
    def setter(figs, x):
        if index is None:
            figs[key] = (x, None)
        else:
            figs[key][index] = (x, None)
        return figs
    return setter


def set_chain_L_for_f0(figs, x, f0=f0_full):
    """A setter for the chain's f0-of-the-printed-L compare: the printed L moved so that Eq. (2) of
    the printed figures gives x (f0 goes with 1/sqrt(L))."""
    v = {k: figs[k][0] for k in ("rds", "Re", "Ce_mean", "L")}
    now = f0(v["rds"], v["Re"] * 1e6, v["Ce_mean"] * 1e-15, v["L"])
    figs["L"] = (v["L"] * (now / x) ** 2, None)
    return figs


W_CE, W_L, W_E, W_RE = 0.015, 0.015, 0.10, 0.10
W_SLOPE = 0.001
PCG_INPUTS = {"L": 1e-3, "Ce": 500e-15, "Re": 2e6}   # etchphase pcg eq2's defaults (flow/pcg/pcglib.py)


def compares_pcg(p, blocks=None, table=None, slopes=None, f0=f0_full, f0a=f0_approx):
    """Every compare of one `etchphase pcg eq2` output p (parse_pcg) run with PCG_INPUTS; slopes:
    drv_rds.py's r_ds and gm measured at the printed DC point; f0 and f0a: the Eq. (2) forms used
    (the planted cases pass wrong ones)."""
    v = {k: x[0] for k, x in p.items()}
    corner = v["corner"]
    hu = {k: half_unit(v[k], PCG_FMT[k]) for k in PCG_FMT}
    L, Ce, Re = (PCG_INPUTS[k] for k in ("L", "Ce", "Re"))
    out = [Compare(f"{corner} {k}: printed vs the command's input", v[k], PCG_INPUTS[k],
                   abs_=half_unit(PCG_INPUTS[k], PCG_FMT[k]),
                   setter=set_figure(k)) for k in ("L", "Ce", "Re")]
    full = lambda rds: f0(rds, Re, Ce, L) / 1e6
    out += [Compare(f"{corner} f0 full form (MHz): printed vs Eq. (2) of the printed r_ds", v["f_full"], full(v["rds"]),
                    abs_=hu["f_full"] + rounding(full, [(v["rds"], hu["rds"])]), setter=set_figure("f_full")),
            Compare(f"{corner} f0 approximate form (MHz): printed vs Eq. (2)", v["f_apx"], f0a(Ce, L) / 1e6,
                    abs_=hu["f_apx"], setter=set_figure("f_apx")),
            Compare(f"{corner} r_ds (ohm): printed vs 1/(gds_n + gds_p) of the printed gds", v["rds"],
                    1.0 / (v["gds_n"] + v["gds_p"]),
                    abs_=hu["rds"] + rounding(lambda a, b: 1.0 / (a + b), [(v["gds_n"], hu["gds_n"]),
                                                                           (v["gds_p"], hu["gds_p"])]),
                    setter=set_figure("rds"))]
    if slopes is not None:
        out += [Compare(f"{corner} r_ds (ohm): printed vs the measured slope (drv_rds.py)", v["rds"], slopes["rds"],
                        rel=W_SLOPE, setter=set_figure("rds")),
                Compare(f"{corner} g_mp + g_mn (S): printed vs the measured slope (drv_rds.py)", v["gm"], slopes["gm"],
                        rel=W_SLOPE, setter=set_figure("gm"))]
        out += [Compare(f"{corner} {k}: printed vs the kit corner of drv_rds.py", v[k], slopes[k], abs_=hu,
                        setter=set_figure(k)) for k, hu in (("vdd", 0.005), ("temp", 0.5))]
    if blocks is not None:
        if corner not in blocks:
            raise Bad(f"reports/generator.md has no Eq. (2) block at {corner}")
        b = blocks[corner]
        for k in ("L", "Ce", "Re", "vdd", "temp", "vm", "rds", "gds_n", "gds_p", "gm", "f_full", "f_apx"):
            out.append(Compare(f"{corner} {k}: printed vs reports/generator.md", v[k], b[k][0],
                               abs_=half_unit_text(b[k][1]), setter=set_figure(k)))
    if table is not None:
        for col, (tf, ta) in sorted(table.get(corner, {}).items()):
            out += [Compare(f"{corner} f0 full form (MHz): printed vs the ring-metrics table, {col}", v["f_full"], tf[0],
                            abs_=half_unit_text(tf[1]), setter=set_figure("f_full")),
                    Compare(f"{corner} f0 approximate form (MHz): printed vs the ring-metrics table, {col}", v["f_apx"],
                            ta[0], abs_=half_unit_text(ta[1]), setter=set_figure("f_apx"))]
    return out


def compares_chain(s, ind, rep=None, f0=f0_full):
    """Every compare of system.py's printed figures s (parse_system) with the independent bench's
    ind (chain_load.py's JSON) and the report's row rep (report_chain); f0: the Eq. (2) form used."""
    v = {k: x[0] for k, x in s.items() if k != "Ce"}
    hu = {k: half_unit(v[k], SYS_FMT[k]) for k in ("rds", "Ce_mean", "Re")}
    hu["L_mH"] = half_unit(v["L"] * 1e3, SYS_FMT["L_mH"])
    ce = [x[0] for x in s["Ce"]]
    f = v["f"] * 1e6
    L_ind = L_for(f, v["rds"], ind["Re_Mohm"] * 1e6, ind["Ce_mean_fF"] * 1e-15, f0)
    f_of = lambda rds, Ce, Re, L: f0(rds, Re * 1e6, Ce * 1e-15, L * 1e-3)   # as printed: ohm, fF, Mohm, mH
    out = [Compare(f"Ce PC{k} (fF): printed vs the independent bench", ce[k], ind["Ce_fF"][k], rel=W_CE,
                   setter=set_figure("Ce", k)) for k in range(4)]
    out += [Compare("Ce, the mean of the four lines (fF): printed vs the mean of the printed lines", v["Ce_mean"],
                    sum(ce) / 4, abs_=hu["Ce_mean"] + half_unit(0, SYS_FMT["Ce"]), setter=set_figure("Ce_mean")),
            Compare("the four lines' energy per cycle (fJ): printed vs the independent bench", v["E_lines"],
                    ind["E_lines_fJ"], rel=W_E, setter=set_figure("E_lines")),
            Compare("Re (Mohm): printed vs the independent bench", v["Re"], ind["Re_Mohm"], rel=W_RE,
                    setter=set_figure("Re")),
            Compare(f"f0 (Hz) of the printed L, r_ds, Ce, Re (Eq. (2)) vs the target {v['f']:g} MHz",
                    f_of(v["rds"], v["Ce_mean"], v["Re"], v["L"] * 1e3), f,
                    abs_=rounding(f_of, [(v["rds"], hu["rds"]), (v["Ce_mean"], hu["Ce_mean"]), (v["Re"], hu["Re"]),
                                         (v["L"] * 1e3, hu["L_mH"])]),
                    setter=lambda figs, x: set_chain_L_for_f0(figs, x, f0)),
            Compare("L (H): printed vs Eq. (2) of the independent bench's Ce and Re", v["L"], L_ind, rel=W_L,
                    setter=set_figure("L"))]
    if rep is not None:
        out += [Compare(f"Ce PC{k} (fF): printed vs reports/chain.md", ce[k], rep["Ce"][k][0], rel=W_CE,
                        setter=set_figure("Ce", k)) for k in range(4)]
        out += [Compare("the four lines' energy per cycle (fJ): printed vs reports/chain.md", v["E_lines"],
                        rep["E_lines"][0], rel=W_E, setter=set_figure("E_lines")),
                Compare("Re (Mohm): printed vs reports/chain.md", v["Re"], rep["Re"][0], rel=W_RE,
                        setter=set_figure("Re")),
                Compare("L (H): printed vs reports/chain.md", v["L"], rep["L"][0], rel=W_L, setter=set_figure("L"))]
    return out


def failures(compares):
    return [c.line() for c in compares if not c.ok()]


# ---------------------------------------------------------------- planted cases

def plant(build, figs):
    """Every compare of build(figs) from both sides of its window: the printed figure moved (the
    compare's setter) so that the compared value sits 1.05 windows off (must fail) and 0.95 windows
    off (must pass), above and below. -> (errors, number of compares planted)."""
    import copy
    errors = []
    good = build(figs)
    for c0 in good:
        for k, must in ((1.05, False), (0.95, True)):
            for sign in (1, -1):
                x = c0.want + sign * k * c0.window
                c = {c.label: c for c in build(c0.setter(copy.deepcopy(figs), x))}[c0.label]
                if abs(c.got - x) > 1e-9 * abs(x) or c.ok() != must:
                    errors.append(f"{c0.label}: planted {sign * k:+.2f} windows ({x:.7g}) "
                                  f"{'passed' if c.ok() else 'failed'}; the compare saw {c.got:.7g}")
    return errors, len(good)


def chain_L_with(f_mhz, rds, Re_Mohm, Ce_fF, two_pi=True, ce_factor=1.0):
    """L for f from Eq. (2) solved as system.py might get it wrong: 2 pi dropped, or Ce scaled."""
    w = (2 * math.pi if two_pi else 1.0) * f_mhz * 1e6
    Re, Ce = Re_Mohm * 1e6, Ce_fF * 1e-15 * ce_factor
    return (rds + Re) / (Re * Ce * w * w)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("pcg", help="`etchphase pcg eq2` output on stdin")
    p.add_argument("--report", default="reports/generator.md")
    c = sub.add_parser("chain")
    c.add_argument("--system-out", required=True, help="system.py's printed output")
    c.add_argument("--independent", required=True, help="chain_load.py --json")
    c.add_argument("--report", default="reports/chain.md")
    c.add_argument("--chain", default="chain8")
    a = ap.parse_args()
    try:
        if a.cmd == "pcg":
            blocks, table = report_pcg(a.report)
            cs = compares_pcg(parse_pcg(sys.stdin.read()), blocks, table)
        else:
            with open(a.independent) as f:
                ind = json.load(f)
            cs = compares_chain(parse_system(open(a.system_out).read()), ind, report_chain(a.report, a.chain))
    except (Bad, OSError, KeyError, ValueError) as e:
        print(f"eq2_check: {e}", file=sys.stderr)
        return 2
    for x in cs:
        print(x.line())
    return 1 if failures(cs) else 0


if __name__ == "__main__":
    sys.exit(main())
