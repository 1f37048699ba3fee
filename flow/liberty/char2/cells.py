"""What is characterised for each CMOS interface cell, and how (flow/liberty).

Every measurement is a *task*: a generator that yields lists of points (common.Runner runs them)
and receives their measurements, and finally returns its result. The driver (char.py) runs all
tasks of all cells and corners in lock-step rounds, so one round's points fill every core.

Conventions (as the kit's Liberty): delays from the input pin's 50 % to the output's 50 %,
transitions 20-80 %; inputs are driver-shaped (common.DRIVER with a capacitor calibrated per pin,
direction and slew, cal_task: the 20-80 % time at the pin is the table's slew). Benches state
edges at the pin as (t50, R, level), R = slew / 0.6 the span an ideal ramp would have. Energies
are the kit's split (energy(), docs/characterisation.md): V (Q_VDD + Q_VSS) / 2 per edge, less
C_load V^2 / 2 for a load charged from VDD, less the related pin's passive energy where the arc
names one. Setup/hold: 50 % of the constrained edge to 50 % of the related edge at the pins; the
pass/fail criterion of each is written at its task.
"""

from common import (DRIVER as DRIVER_NAME, CORNERS, SLEW, LOAD, CSLEW, CONSTRAINT_LOAD, CAP_SLEW, BISECT_TOL, SLEW_FRAC, SRC_RAMP,
                    CAL_TOL, ramp, settle, wave_params)
import math

FAST = SLEW[0]       # ns, slew of the set-up edges that only put a cell in a state
SPAN_EXTRA = 1.2     # ns: a setup/hold search spans +-(ramps + this) around the related edge
ARC_TMAX = 0.1       # ns, largest step of a delay-table point
T0 = 0.5             # ns, earliest edge (a driver's source edge comes up to about 0.95 slew before its pin's 50 %)


# ---------------------------------------------------------------------------------------------
# cell descriptions

CELLDEF = {
    "cmos_icg": dict(inputs=["CLK", "GATE"], outputs=["GCLK"], nodesets=["X", "QN"]),
    "if_sync": dict(inputs=["D", "PC"], outputs=["Y", "Y_N"], nodesets=["X", "QN"]),
    "if_sense": dict(inputs=["A", "A_N", "EN"], outputs=["Q"], nodesets=["Q", "QB"]),
    "cmos_clkmux2": dict(inputs=["A0", "A1", "S"], outputs=["X"], nodesets=["SL", "SLN"]),
}


class Ctx:
    def __init__(self, cell, corner, d=None):
        self.cell = cell
        self.corner = corner
        self.V = CORNERS[corner][1]
        self.d = d or CELLDEF[cell]
        self.n = 0
        self.cal = {}        # (pin, slew) -> {"cx", "rise": (src ramp, delay), "fall": ..., "fast_rise", "fast_fall"}

    def pid(self, tag):
        self.n += 1
        return f"{self.cell}.{self.corner}.{tag}.{self.n}"

    def point(self, tag, waves, tstop, meas, loads=None, ns=None, kind="tran", timed=None):
        """waves: pin -> (v0, [(t50, ramp, level), ...]) for every input (missing: held at 0), at
        the PIN: t50 is when the pin crosses 50 %, ramp / SLEW_FRAC... i.e. 0.6 * ramp the pin's
        20-80 % time. The edges are turned into the source edges of the pin's driver from the
        calibration (self.cal): the driver's capacitor is the one of the pin's slowest edge; an
        edge of that slew gets its calibrated source ramp and is shifted by the driver's delay;
        a faster edge on the same pin (a set-up edge) gets the fastest source ramp (its pin slew
        is then the capacitor's). loads: out -> pF (missing: CONSTRAINT_LOAD); ns: latch node ->
        volts held during the initial operating point (.ic), or None: no node held."""
        params = {}
        for p in self.d["inputs"]:
            v0, edges = waves.get(p, (0.0, []))
            params.update(self.source(p, v0, edges, (timed or {}).get(p)))
        for o in self.d["outputs"]:
            params[f"cl_{o}"] = (loads or {}).get(o, CONSTRAINT_LOAD) * 1e-12
        for n in self.d["nodesets"]:
            params[f"ns_{n}"] = (ns or {}).get(n, 0.0)
        return {"id": self.pid(tag), "cell": self.cell, "corner": self.corner, "kind": kind,
                "params": params, "tstop": tstop, "meas": meas, "ic": bool(ns)}

    def raw_point(self, tag, params, tstop, meas):
        """A point whose source parameters are given as they are (the calibration's)."""
        for o in self.d["outputs"]:
            params[f"cl_{o}"] = CONSTRAINT_LOAD * 1e-12
        for n in self.d["nodesets"]:
            params[f"ns_{n}"] = 0.0
        return {"id": self.pid(tag), "cell": self.cell, "corner": self.corner, "kind": "tran",
                "params": params, "tstop": tstop, "meas": meas, "ic": False}

    def source(self, p, v0, edges, timed=None):
        """Parameters of pin p's driver (inverting) for pin-level edges."""
        V = self.V
        if not edges:
            out = wave_params(p, V - v0, [])
            out[f"cx_{p}"] = CX_IDLE
            return out
        smax = max(skey(r * SLEW_FRAC) for _, r, _ in edges)
        c = self.cal.get((p, smax))
        if c is None:
            raise CharError(f"{self.cell} {self.corner}: pin {p} has no driver calibration for slew {smax} ns")
        dirs, lv = [], v0
        for t, r, nl in edges:
            dirs.append("rise" if nl > lv else "fall")
            lv = nl
        if timed is None:
            timed = next(d for (t, r, nl), d in zip(edges, dirs) if skey(r * SLEW_FRAC) == smax)
        c = c[timed]
        src = [(t - (c["delay"] if d == timed else c["other_delay"]), SRC_RAMP, V - nl)
               for (t, r, nl), d in zip(edges, dirs)]
        out = wave_params(p, V - v0, src)
        out[f"cx_{p}"] = c["cx"] * PERTURB.get(p, 1.0)
        return out


def skey(s):
    return round(s, 6)


PERTURB = {}        # pin -> factor on its driver capacitors after calibration (kit_fidelity.py --perturb: a planted fault)
CX_IDLE = 1e-18     # F: the tuning capacitor of a pin that does not move in a point


def s_(t):
    return f"{t * 1e-9:.6g}"


def m_cross(node, val, rise, after, before=None):
    d = "rise" if rise else "fall"
    to = f" to={s_(before)}" if before is not None else ""
    return (f"x_{node}", f"when v({node})={val:.6g} {d}=1 from={s_(after)}{to}")


def m_at(node, t):
    return (f"at_{node}", f"find v({node}) at={s_(t)}")


def m_max(node, t1, t2):
    return (f"max_{node}", f"max v({node}) from={s_(t1)} to={s_(t2)}")


def m_min(node, t1, t2):
    return (f"min_{node}", f"min v({node}) from={s_(t1)} to={s_(t2)}")


def m_integ(src, t1, t2):
    return (f"q_{src}", f"integ i({src}) from={s_(t1)} to={s_(t2)}")


class CharError(RuntimeError):
    pass


def need(v, what):
    if v is None:
        raise CharError(what)
    return v


# ---------------------------------------------------------------------------------------------
# driver calibration

import os
DEBUG = os.environ.get("ETCH_CAL_DEBUG")
CX_MIN = 1e-17       # F, smallest tuning capacitor tried


def _solve(xs, lo, hi, target):
    """Next log-x of a monotone increasing f from the history xs [(log x, log f)]: secant between the
    two nearest points, kept inside the bracket (lo, hi) (log x; None: open), else bisection."""
    (xa, fa), (xb, fb) = xs[-2], xs[-1]
    nx = None
    if fb != fa:
        nx = xb + (target - fb) * (xb - xa) / (fb - fa)
    if lo is not None and hi is not None:
        if nx is None or not (min(lo, hi) < nx < max(lo, hi)):
            nx = 0.5 * (lo + hi)
    elif nx is None:
        nx = xb + (1.0 if fb < target else -1.0)
    else:
        nx = max(xb - 3.0, min(xb + 3.0, nx))
    return nx


def cal_task(ctx, pin, slew):
    """Calibrate pin's driver for slew (ns, 20-80 % at the pin), each direction apart: the tuning
    capacitor such that an edge of that direction from the fastest source ramp has that slew, and
    the driver's delays (source 50 % -> pin 50 %) of both directions at that capacitor. Other
    inputs held as CELLDEF["cal"] says (default 0), outputs loaded with CONSTRAINT_LOAD.
    -> (pin, slew, {"rise"|"fall": {"cx", "delay", "other_delay", "slew"}}) for Ctx.cal."""
    V = ctx.V
    held = ctx.d.get("cal", {}).get(pin, {})
    W = 3.5 * slew + 0.6
    t1 = T0 + 0.1
    t2 = t1 + W
    tstop = t2 + W
    what = f"{ctx.cell} {ctx.corner} driver calibration of {pin} at slew {slew} ns"

    def pt(cx):
        params = {}
        for p in ctx.d["inputs"]:
            if p != pin:
                params.update(wave_params(p, V - held.get(p, 0) * V, []))
                params[f"cx_{p}"] = CX_IDLE
        params.update(wave_params(pin, V, [(t1, SRC_RAMP, 0.0), (t2, SRC_RAMP, V)]))   # the pin rises, then falls
        params[f"cx_{pin}"] = cx
        meas = [m_cross(pin, f * V, True, t1 - SRC_RAMP) for f in (0.2, 0.5, 0.8)] + \
               [m_cross(pin, f * V, False, t2 - SRC_RAMP) for f in (0.2, 0.5, 0.8)] + \
               [m_at(pin, t2 - SRC_RAMP), m_at(pin, tstop)]
        p = ctx.raw_point(f"cal.{pin}.", params, tstop, meas)
        # the calibration only places the driver (every arc measures its pin's slew again):
        # looser options than the tables'
        p["tmax"] = min(0.1, max(0.004, slew / 10))
        p["reltol"] = 1e-4
        return p

    def dec(v):
        """-> {dir: (slew, delay)} or None (the pin did not settle in the window: far too slow)"""
        if any(x is None for x in v):
            return None
        r20, r50, r80, f20, f50, f80, vhi, vlo = v
        if vhi < 0.99 * V or vlo > 0.01 * V:
            return None
        return {"rise": ((r80 - r20) * 1e9, r50 * 1e9 - t1), "fall": ((f20 - f80) * 1e9, f50 * 1e9 - t2)}

    lt = math.log(slew)
    st = {d: {"cx": max(CX_MIN, slew * 0.2e-12), "hist": [], "lo": None, "hi": None, "done": None}
          for d in ("rise", "fall")}
    for _ in range(30):
        todo = [d for d in st if st[d]["done"] is None]
        if not todo:
            break
        pts = {d: pt(st[d]["cx"]) for d in todo}
        r = yield list(pts.values())
        for d in todo:
            q = st[d]
            m = dec(r[pts[d]["id"]])
            sd = m[d][0] if m else 10 * slew
            if DEBUG:
                print("CAL", what, d, q["cx"], m, flush=True)
            if m and abs(sd / slew - 1) < CAL_TOL:
                o = "fall" if d == "rise" else "rise"
                q["done"] = {"cx": q["cx"], "delay": m[d][1], "other_delay": m[o][1], "slew": sd}
                continue
            if sd > slew and q["cx"] <= CX_MIN * 1.0001:
                raise CharError(f"{what}: {DRIVER_NAME} gives {sd:.4f} ns ({d}) with no capacitor (too weak)")
            x = math.log(q["cx"])
            q["hist"].append((x, math.log(sd)))
            if sd < slew:
                q["lo"] = x
            else:
                q["hi"] = x
            if len(q["hist"]) == 1:
                nx = x + max(-3.0, min(3.0, lt - math.log(sd)))
            else:
                nx = _solve(q["hist"], q["lo"], q["hi"], lt)
            q["cx"] = max(CX_MIN, math.exp(nx))
    else:
        raise CharError(f"{what}: capacitor not found")
    return (pin, slew, {d: st[d]["done"] for d in st})


def cal_slews():
    return sorted({skey(s) for s in SLEW + CSLEW + [FAST] + MPW_SLEWS})


MPW_SLEWS = []


# ---------------------------------------------------------------------------------------------
# one output transition caused by one input edge

def edge_meas(out, rise, t50, R, tend, V, inpin, in_rise):
    """Measurements of an output edge caused by the edge of inpin (driver-shaped, 50 % at about
    t50, ramp R); the window ends at tend, when everything has settled."""
    t0 = t50 - R / 2 - 0.02
    # the energy window ends when everything has settled (tend); an end where the output is within
    # 0.1 % of its rail was tried: it halves the gap to the kit at 0.3 pF, no more (not used)
    te = s_(tend)
    return [m_cross(out, 0.5 * V, rise, t0), m_cross(out, 0.2 * V, rise, t0), m_cross(out, 0.8 * V, rise, t0),
            m_at(out, tend), ("q_VVDD", f"integ i(VVDD) from={s_(t0)} to={te}"),
            ("q_VVSS", f"integ i(VVSS) from={s_(t0)} to={te}"), m_integ("VM" + inpin, t0, tend),
            m_cross(inpin, 0.5 * V, in_rise, t0), m_cross(inpin, 0.2 * V, in_rise, t0),
            m_cross(inpin, 0.8 * V, in_rise, t0)]


NEDGE = 10     # measurements per edge


def energy(qvdd, qvss, V):
    """The kit's split of a supply energy over one edge (J): V * (Q_VDD + Q_VSS) / 2, Q_VDD the
    charge the VDD source delivers, Q_VSS the charge the VSS source takes (docs/characterisation.md).
    The related input's charge enters the cell through its pin and leaves through VDD or VSS: the
    mean of the two supply charges books half of it, as the kit does."""
    return V * (-qvdd + qvss) / 2


def edge_decode(vals, rise, t50, V, load, what, energy_from_vdd=True):
    """-> delay and transition (ns, from the pin's measured 50 % and 20-80 %), the internal energy (pJ)
    in the kit's split: V * (Q_VDD + Q_VSS) / 2 - C_load * V^2 / 2 (the load's share; without it
    where the load is charged from the related input, if_sync's PC), the pin's charge (pC) and its
    measured slew (ns)."""
    t50o, t20, t80, vend, qv, qs, qin, i50, i20, i80 = vals[:NEDGE]
    need(t50o, f"{what}: output never crossed 50 %")
    need(t20, f"{what}: no 20 % crossing")
    need(t80, f"{what}: no 80 % crossing")
    need(i50, f"{what}: input never crossed 50 %")
    if (rise and vend < 0.99 * V) or (not rise and vend > 0.01 * V):
        raise CharError(f"{what}: output at {vend:.3f} V at the end of its window (not settled)")
    e = energy(need(qv, f"{what}: no VDD charge"), need(qs, f"{what}: no VSS charge"), V)
    if energy_from_vdd:
        e -= load * 1e-12 * V * V / 2
    r = {"delay": (t50o - i50) * 1e9, "trans": abs(t80 - t20) * 1e9, "energy": e * 1e12}   # ns, ns, pJ
    if i20 is not None and i80 is not None:
        r["in_slew"] = abs(i80 - i20) * 1e9
    if qin is not None:
        r["qin"] = abs(qin) * 1e12                       # pC
    return r


def arc_task(ctx, name, related, out, sense, ttype, build, rise_fall=(True, True), energy_from_vdd=True,
             cap_correction=0.0, passive=None):
    """7x7 NLDM tables of one arc. build(s, c) -> (waves, loads, tstop, [(rise, t50, R, tend, in_rise), ...],
    ns): the output edges the point produces, in order (rise: output rises; in_rise: the input
    edge that causes it rises). Each output edge is its own transient (ending at its tend), with
    the related pin's driver calibrated for the direction of the edge that causes it.
    passive: name of a toggle_task of the related pin (a state where its edges move no output):
    its energy per edge (same slew and direction) is taken off the arc's (subtract_passive), as
    the kit books the related input's own switching energy on that pin, not on the arc."""
    pts, keys = [], []
    for i, s in enumerate(SLEW):
        for j, c in enumerate(LOAD):
            waves, loads, tstop, edges, ns = build(s, c)
            for k, (rise, t50, R, tend, in_rise) in enumerate(edges):
                meas = edge_meas(out, rise, t50, R, tend, ctx.V, related, in_rise)
                p = ctx.point(f"{name}.{i}{j}{k}", waves, tend, meas, loads=loads, ns=ns,
                              timed={related: "rise" if in_rise else "fall"})
                # step limit: about 1 ps where an edge is fast (a fast input or a small load: the
                # output switches in tens of ps; a 6 ps limit moved such a transition by 2.6 % when
                # halved), up to ARC_TMAX for slow edges
                p["tmax"] = min(ARC_TMAX, 0.001 + 0.2 * c, max(0.001, 0.02 * ramp(s)))
                pts.append(p)
                keys.append((i, j, (rise, t50, R, tend, in_rise), c))
    res = yield pts
    tab, ins, in_dir = {}, {}, {}
    cap = {"rise": [], "fall": []}
    for p, (i, j, (rise, t50, R, tend, in_rise), c) in zip(pts, keys):
        vals = res[p["id"]]
        d = edge_decode(vals, rise, t50, ctx.V, c, f"{ctx.cell} {ctx.corner} {name} s={SLEW[i]} c={c}",
                        energy_from_vdd)
        rf = "rise" if rise else "fall"
        tab.setdefault(f"cell_{rf}", [[None] * 7 for _ in SLEW])[i][j] = d["delay"]
        tab.setdefault(f"{rf}_transition", [[None] * 7 for _ in SLEW])[i][j] = d["trans"]
        tab.setdefault(f"{rf}_power", [[None] * 7 for _ in SLEW])[i][j] = d["energy"]
        ins.setdefault(f"{rf}_in_slew", [[None] * 7 for _ in SLEW])[i][j] = d.get("in_slew")
        in_dir[rf] = "rise" if in_rise else "fall"
        if SLEW[i] == CAP_SLEW and j == 0 and "qin" in d:
            # related pin's capacitance with the output switching (Miller included), the
            # output's own load (and for a pass-gate output the load it feeds) taken off
            cap["rise" if in_rise else "fall"].append(d["qin"] / ctx.V - cap_correction)
    return {"kind": "arc", "name": name, "related": related, "pin": out, "sense": sense, "type": ttype,
            "tables": tab, "cap": cap, "in_slew": ins, "in_dir": in_dir, "passive": passive}


def subtract_passive(recs):
    """Take each arc's related-pin passive energy (its toggle_task, same slew and direction of the
    input edge) off the arc's internal energies: the kit's split (docs/characterisation.md)."""
    tog = {r["name"]: r for r in recs if r["kind"] == "toggle"}
    for r in recs:
        if r["kind"] != "arc" or not r.get("passive"):
            continue
        t = tog[r["passive"]]
        for rf, d in r["in_dir"].items():
            tab = r["tables"][f"{rf}_power"]
            for i in range(len(SLEW)):
                for j in range(len(LOAD)):
                    tab[i][j] -= t[f"{d}_power"][i]


def toggle_task(ctx, name, pin, const, when, quiet, ns=None):
    """An input toggling up and down while no output moves: its capacitance (charge from its
    driver / VDD) and its internal (passive) energy per edge, for each table slew: one transient
    per direction (the driver calibrated for it)."""
    pts = []
    for i, s in enumerate(SLEW):
        R = ramp(s)
        t1 = T0 + R / 2
        t2 = t1 + 2 * R + 1.0        # a driver-shaped edge settles within about 1.8 R of its 50 %
        tstop = t2 + 2 * R + 1.0
        waves = {p: (v, []) for p, v in const.items()}
        waves[pin] = (0.0, [(t1, R, ctx.V), (t2, R, 0.0)])
        w1 = (t1 - R / 2 - 0.02, t2 - R / 2 - 0.02)
        w2 = (t2 - R / 2 - 0.02, tstop)
        for d, w in (("rise", w1), ("fall", w2)):
            meas = [m_integ("VVDD", *w), m_integ("VVSS", *w), m_integ("VM" + pin, *w)]
            for o in quiet:
                meas += [m_max(o, 0, w[1]), m_min(o, 0, w[1])]
            p = ctx.point(f"{name}.{i}{d[0]}", waves, w[1], meas, loads={o: LOAD[0] for o in ctx.d["outputs"]},
                          ns=ns, timed={pin: d})
            p["tmax"] = min(ARC_TMAX, max(0.001, 0.02 * R))    # as the arcs': these energies are taken off theirs
            pts.append(p)
    res = yield pts
    rise, fall, cap = [], [], {"rise": [], "fall": []}
    for k, p in enumerate(pts):
        i, d = k // 2, ("rise", "fall")[k % 2]
        v = res[p["id"]]
        what = f"{ctx.cell} {ctx.corner} {name} s={SLEW[i]} {d}"
        for x in range(3):
            need(v[x], what + ": missing charge")
        for x in range(len(quiet)):
            hi, lo = need(v[3 + 2 * x], what), need(v[4 + 2 * x], what)
            if hi - lo > 0.1 * ctx.V:
                raise CharError(f"{what}: output {quiet[x]} moved ({lo:.3f}..{hi:.3f} V)")
        (rise if d == "rise" else fall).append(energy(v[0], v[1], ctx.V) * 1e12)
        if SLEW[i] == CAP_SLEW:
            cap[d].append(abs(v[2]) / ctx.V * 1e12)
    return {"kind": "toggle", "name": name, "pin": pin, "when": when, "rise_power": rise, "fall_power": fall,
            "cap": cap}


LEAK_T = 6.0     # ns of constant inputs before the supply current is read


def leakage_task(ctx, states):
    """states: [(when, {pin: level}, {latch node: level}, {node: expected level})]: the latch
    nodes are held (.ic) in the operating point, released, and after LEAK_T ns of constant inputs
    the VDD current is read and the nodes checked; leakage = VDD * I(VDD) plus the power the inputs
    held high deliver into their pins (gate leakage: the kit's figures include it; at typ it is a
    fifth to a third of a small cell's total), in pW."""
    pts = []
    for k, (when, lv, ns, check) in enumerate(states):
        meas = [("i", f"find i(VVDD) at={s_(LEAK_T)}")] + [
            (n, f"find v(x1.{n}) at={s_(LEAK_T)}" if n not in ctx.d["outputs"] + ctx.d["inputs"]
             else f"find v({n}) at={s_(LEAK_T)}") for n in check]
        highs = [p for p in ctx.d["inputs"] if lv.get(p, 0)]
        meas += [(f"i{p}", f"find i(VM{p}) at={s_(LEAK_T)}") for p in highs]
        waves = {p: (v * ctx.V, []) for p, v in lv.items()}
        pts.append(ctx.point(f"leak.{k}", waves, LEAK_T, meas, ns={n: v * ctx.V for n, v in ns.items()}))
    res = yield pts
    out = {}
    for (when, lv, ns, check), p in zip(states, pts):
        v = res[p["id"]]
        i = need(v[0], f"{ctx.cell} {ctx.corner} leakage {when}")
        for (n, want), got in zip(check.items(), v[1:1 + len(check)]):
            if got is None or abs(got - want * ctx.V) > 0.05 * ctx.V:
                raise CharError(f"{ctx.cell} {ctx.corner} leakage {when}: {n} at {got} V, wanted {want * ctx.V}")
        pin_i = sum(need(x, f"{ctx.cell} {ctx.corner} leakage {when}: pin current") for x in v[1 + len(check):])
        out.setdefault(when, []).append((-i + pin_i) * ctx.V * 1e12)
    return {"kind": "leakage", "states": [(w, sum(v) / len(v)) for w, v in out.items()]}


# ---------------------------------------------------------------------------------------------
# setup / hold

def place(rel_r, dat_r, dat_off, t0=T0):
    """50 % times (t_rel, t_dat) of a related edge (ramp rel_r) and a data edge (ramp dat_r) that
    is dat_off ns after it, shifted so that the earlier edge starts at t0: no idle time before
    the first edge, whatever tau is."""
    first = min(-rel_r / 2, dat_off - dat_r / 2)
    return t0 - first, t0 - first + dat_off


def f_pulse(v_chk, v_end, V, rise=True):
    if rise:
        return min(v_chk - 0.5 * V, v_end - 0.9 * V)
    return min(0.5 * V - v_chk, 0.1 * V - v_end)


def constraint_task(ctx, name, build, lo, hi, ref_task=None, lo_may_pass=False, guess=None):
    """Smallest tau (ns) for which the criterion passes. build(tau, ref) -> (point, score) where
    score(values) >= 0 means pass; pass must be monotone in tau over [lo, hi]: it fails at lo and
    passes at hi. guess = (tau, delta): start from [tau - delta, tau + delta] (the neighbouring
    table entry) and widen by 3x on the side that does not bracket, never beyond [lo, hi].
    Then bisection until the bracket is BISECT_TOL wide; the passing end is returned (the
    conservative side). lo_may_pass: a pass at lo is an answer (the constraint is no stricter
    than the bench can show). (Regula falsi was tried: the scores jump where a latch
    regenerates, and it took twice the rounds.)"""
    ref = None
    if ref_task is not None:
        p, dec = ref_task()
        r = yield [p]
        ref = dec(r[p["id"]])

    def score(x, r, p, sc):
        return sc(r[p["id"]])

    if guess is None:
        a, b = lo, hi
        d = None
    else:
        g, d = guess
        a, b = max(lo, g - d), min(hi, g + d)
        if b - a < 2 * BISECT_TOL:
            a, b = max(lo, b - 2 * BISECT_TOL), min(hi, a + 2 * BISECT_TOL)
    pa, sa = build(a, ref)
    pb, sb = build(b, ref)
    r = yield [pa, pb]
    fa, fb = sa(r[pa["id"]]), sb(r[pb["id"]])
    while not (fa < 0 <= fb):
        if fa >= 0:                       # passes at a: the threshold is lower
            if a <= lo:
                if lo_may_pass:
                    return lo
                raise CharError(f"{ctx.cell} {ctx.corner} {name}: passes at {lo:.3f} ns (no bracket)")
            d = 3 * (d or (b - a))
            b, fb = a, fa
            a = max(lo, a - d)
            p, sc = build(a, ref)
            r = yield [p]
            fa = sc(r[p["id"]])
        else:                             # fails at b: the threshold is higher
            if b >= hi:
                raise CharError(f"{ctx.cell} {ctx.corner} {name}: fails at {hi:.3f} ns (no bracket)")
            d = 3 * (d or (b - a))
            a, fa = b, fb
            b = min(hi, b + d)
            p, sc = build(b, ref)
            r = yield [p]
            fb = sc(r[p["id"]])
    while b - a > BISECT_TOL:
        x = 0.5 * (a + b)
        p, sc = build(x, ref)
        r = yield [p]
        if sc(r[p["id"]]) >= 0:
            b = x
        else:
            a = x
    return b


def constraint_table(ctx, name, pin, related, ttype, rf, make):
    """4x4 table (constrained slew x related slew) of one constraint. make(sd, sr, guess) ->
    generator. A row (one constrained slew) runs its related slews in order, each starting from
    the previous entry's value."""
    def row(sd):
        vals, guess, prev = [], None, None
        for sr in CSLEW:
            if prev is not None:
                guess = (prev, 0.03 + 0.3 * (ramp(sr) - ramp(CSLEW[len(vals) - 1])))
            prev = yield from make(sd, sr, guess)
            vals.append(prev)
        return vals
    return {"kind": "constraint", "name": name, "pin": pin, "related": related, "type": ttype, "rf": rf,
            "rows": [row(sd) for sd in CSLEW]}


def ref_delay(ctx, waves_fn, out, rise, t50, R, tend):
    """A reference delay point: -> (point, decode)."""
    def mk():
        waves, ns = waves_fn()
        p = ctx.point("ref", waves, tend, [m_cross(out, 0.5 * ctx.V, rise, t50 - R / 2 - 0.02), m_at(out, tend)], ns=ns)

        def dec(v):
            need(v[0], f"{ctx.cell} {ctx.corner} reference delay: no output edge")
            return v[0] * 1e9 - t50
        return p, dec
    return mk


# ---------------------------------------------------------------------------------------------
# the cells

def tasks_icg(ctx):
    V = ctx.V
    T = []

    def clk_arc(s, c):
        R = ramp(s)
        W = settle(c, ctx.corner) + R
        t1 = T0 + R / 2
        t2 = t1 + R / 2 + W + R / 2
        tstop = t2 + R / 2 + W
        waves = {"GATE": (V, []), "CLK": (0.0, [(t1, R, V), (t2, R, 0.0)])}
        return waves, {"GCLK": c}, tstop, [(True, t1, R, t2 - R / 2 - 0.02, True), (False, t2, R, tstop, False)], None

    T.append(arc_task(ctx, "CLK_GCLK", "CLK", "GCLK", "positive_unate", "combinational", clk_arc, passive="CLK_gate0"))
    T.append(toggle_task(ctx, "GATE_clk0", "GATE", {"CLK": 0.0}, "!CLK", ["GCLK"]))
    T.append(toggle_task(ctx, "GATE_clk1", "GATE", {"CLK": V}, "CLK", ["GCLK"], ns={"X": 0.0, "QN": V}))
    T.append(toggle_task(ctx, "CLK_gate0", "CLK", {"GATE": 0.0}, "!GATE", ["GCLK"]))
    T.append(leakage_task(ctx, [
        ("!CLK&!GATE", {"CLK": 0, "GATE": 0}, {"X": 0, "QN": 1}, {"X": 0}),
        ("!CLK&GATE", {"CLK": 0, "GATE": 1}, {"X": 1, "QN": 0}, {"X": 1}),
        ("CLK&!GATE&!GCLK", {"CLK": 1, "GATE": 0}, {"X": 0, "QN": 1}, {"X": 0, "GCLK": 0}),
        ("CLK&!GATE&GCLK", {"CLK": 1, "GATE": 0}, {"X": 1, "QN": 0}, {"X": 1, "GCLK": 1}),
        ("CLK&GATE&!GCLK", {"CLK": 1, "GATE": 1}, {"X": 0, "QN": 1}, {"X": 0, "GCLK": 0}),
        ("CLK&GATE&GCLK", {"CLK": 1, "GATE": 1}, {"X": 1, "QN": 0}, {"X": 1, "GCLK": 1}),
    ]))

    # GATE vs CLK rising. pulse: GCLK reaches 50 % within 1.1 x the reference delay (+2 ps) and
    # is above 90 % at the end; quiet: GCLK stays below 10 %.
    def make(kind, rf):
        def gen(sd, sr, guess=None):
            Rd, Rc = ramp(sd), ramp(sr)
            span = Rd + Rc + SPAN_EXTRA
            g0 = 0.0 if rf == "rise" else V
            want_pulse = (kind == "setup") == (rf == "rise")
            tc0 = T0 + Rc / 2
            tend0 = tc0 + Rc / 2 + settle(CONSTRAINT_LOAD, ctx.corner)

            def ref_w():
                return {"GATE": (V, []), "CLK": (0.0, [(tc0, Rc, V)])}, None

            def build(tau, ref):
                tc, tg = place(Rc, Rd, -tau if kind == "setup" else tau)
                tend = max(tc + Rc / 2, tg + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"GATE": (g0, [(tg, Rd, V - g0)]), "CLK": (0.0, [(tc, Rc, V)])}
                if want_pulse:
                    tchk = tc + 1.1 * ref + 0.002
                    p = ctx.point(f"{kind}{rf}", waves, tend, [m_at("GCLK", tchk), m_at("GCLK", tend)])
                    return p, lambda v: f_pulse(v[0], v[1], V)
                p = ctx.point(f"{kind}{rf}", waves, tend, [m_max("GCLK", 0, tend)])
                return p, lambda v: 0.1 * V - v[0]
            return constraint_task(ctx, f"GATE {kind} {rf} sd={sd} sr={sr}", build, -span, span,
                                   ref_delay(ctx, ref_w, "GCLK", True, tc0, Rc, tend0) if want_pulse else None,
                                   guess=guess)
        return gen

    for kind in ("setup", "hold"):
        for rf in ("rise", "fall"):
            T.append(constraint_table(ctx, f"GATE_{kind}_{rf}", "GATE", "CLK", f"{kind}_rising", rf, make(kind, rf)))
    return T


def tasks_sync(ctx):
    V = ctx.V
    T = []

    def pc_arc(dval):
        def b(s, c):
            R = ramp(s)
            W = settle(c, ctx.corner) + R
            t1 = T0 + R / 2
            t2 = t1 + R / 2 + W + R / 2
            tstop = t2 + R / 2 + W
            waves = {"D": (dval, []), "PC": (0.0, [(t1, R, V), (t2, R, 0.0)])}
            return waves, {"Y": c, "Y_N": c}, tstop, [(True, t1, R, t2 - R / 2 - 0.02, True), (False, t2, R, tstop, False)], None
        return b

    # PC -> Y / Y_N: the load is charged from PC through the transmission gate, not from VDD, so
    # the internal energy is the VDD energy alone (the cell's inverters and latch).
    T.append(arc_task(ctx, "PC_Y", "PC", "Y", "positive_unate", "combinational", pc_arc(V), energy_from_vdd=False,
                      cap_correction=LOAD[0]))
    T.append(arc_task(ctx, "PC_Y_N", "PC", "Y_N", "positive_unate", "combinational", pc_arc(0.0),
                      energy_from_vdd=False, cap_correction=LOAD[0]))
    T.append(toggle_task(ctx, "D_pc0", "D", {"PC": 0.0}, "!PC", ["Y", "Y_N"]))
    T.append(toggle_task(ctx, "D_pc1", "D", {"PC": V}, "PC", ["Y", "Y_N"], ns={"X": 0.0, "QN": V}))
    T.append(leakage_task(ctx, [
        ("!D&!PC", {"D": 0, "PC": 0}, {"X": 0, "QN": 1}, {"X": 0}),
        ("D&!PC", {"D": 1, "PC": 0}, {"X": 1, "QN": 0}, {"X": 1}),
        ("!D&PC&!Y", {"D": 0, "PC": 1}, {"X": 0, "QN": 1}, {"X": 0, "Y_N": 1}),
        ("!D&PC&Y", {"D": 0, "PC": 1}, {"X": 1, "QN": 0}, {"X": 1, "Y": 1}),
        ("D&PC&!Y", {"D": 1, "PC": 1}, {"X": 0, "QN": 1}, {"X": 0, "Y_N": 1}),
        ("D&PC&Y", {"D": 1, "PC": 1}, {"X": 1, "QN": 0}, {"X": 1, "Y": 1}),
    ]))

    # setup_rising: D rises (falls) tau before PC rises; pass: Y (Y_N) follows PC to 50 % within
    # 1.1 x the reference delay (+2 ps), is above 90 % at the end, and the other output stays
    # below 10 %. hold_falling: D changes tau after PC's falling 50 %; pass: the output that was
    # held at VSS stays below 10 % all the time (the latch reopens on PC's falling ramp).
    def make_setup(rf):
        def gen(sd, sr, guess=None):
            Rd, Rp = ramp(sd), ramp(sr)
            span = Rd + Rp + SPAN_EXTRA
            d0 = 0.0 if rf == "rise" else V
            on, off = ("Y", "Y_N") if rf == "rise" else ("Y_N", "Y")
            tp0 = T0 + Rp / 2
            tend0 = tp0 + Rp / 2 + settle(CONSTRAINT_LOAD, ctx.corner)

            def ref_w():
                return {"D": (V - d0, []), "PC": (0.0, [(tp0, Rp, V)])}, None

            def build(tau, ref):
                tp, td = place(Rp, Rd, -tau)
                tend = max(tp + Rp / 2, td + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"D": (d0, [(td, Rd, V - d0)]), "PC": (0.0, [(tp, Rp, V)])}
                tchk = tp + 1.1 * ref + 0.002
                p = ctx.point(f"setup{rf}", waves, tend, [m_at(on, tchk), m_at(on, tend), m_max(off, 0, tend)])
                return p, lambda v: min(f_pulse(v[0], v[1], V), 0.1 * V - v[2])
            return constraint_task(ctx, f"D setup {rf} sd={sd} sr={sr}", build, -span, span,
                                   ref_delay(ctx, ref_w, on, True, tp0, Rp, tend0), guess=guess)
        return gen

    def make_hold(rf):
        def gen(sd, sr, guess=None):
            Rd, Rp = ramp(sd), ramp(sr)
            span = Rd + Rp + SPAN_EXTRA
            t1 = T0 + Rp / 2
            # PC falling 50 %: after Y settled high, and late enough for D's earliest edge (lo)
            t2 = max(t1 + Rp + settle(CONSTRAINT_LOAD, ctx.corner), T0 + Rd + Rp / 2 + 0.05)
            d0 = 0.0 if rf == "rise" else V
            off = "Y" if rf == "rise" else "Y_N"

            def build(tau, ref):
                tend = max(t2 + Rp / 2, t2 + tau + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"D": (d0, [(t2 + tau, Rd, V - d0)]), "PC": (0.0, [(t1, Rp, V), (t2, Rp, 0.0)])}
                p = ctx.point(f"hold{rf}", waves, tend, [m_max(off, 0, tend)])
                return p, lambda v: 0.1 * V - v[0]
            # lo: D's edge ends as PC starts to fall. With fast PC edges even that passes (the
            # latch opens when PC is already near 0): then lo is the answer.
            return constraint_task(ctx, f"D hold_falling {rf} sd={sd} sr={sr}", build, -(Rd + Rp) / 2, span,
                                   lo_may_pass=True, guess=guess)
        return gen

    # hold_rising: D changes tau after PC's rising 50 %; pass: the output of the old D follows PC
    # (as in setup) and the other stays below 10 %.
    def make_hold_rise(rf):
        def gen(sd, sr, guess=None):
            Rd, Rp = ramp(sd), ramp(sr)
            span = Rd + Rp + SPAN_EXTRA
            d0 = 0.0 if rf == "rise" else V
            on, off = ("Y_N", "Y") if rf == "rise" else ("Y", "Y_N")
            tp0 = T0 + Rp / 2
            tend0 = tp0 + Rp / 2 + settle(CONSTRAINT_LOAD, ctx.corner)

            def ref_w():
                return {"D": (d0, []), "PC": (0.0, [(tp0, Rp, V)])}, None

            def build(tau, ref):
                tp, td = place(Rp, Rd, tau)
                tend = max(tp + Rp / 2, td + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"D": (d0, [(td, Rd, V - d0)]), "PC": (0.0, [(tp, Rp, V)])}
                tchk = tp + 1.1 * ref + 0.002
                p = ctx.point(f"holdr{rf}", waves, tend, [m_at(on, tchk), m_at(on, tend), m_max(off, 0, tend)])
                return p, lambda v: min(f_pulse(v[0], v[1], V), 0.1 * V - v[2])
            return constraint_task(ctx, f"D hold_rising {rf} sd={sd} sr={sr}", build, -span, span,
                                   ref_delay(ctx, ref_w, on, True, tp0, Rp, tend0), guess=guess)
        return gen

    for rf in ("rise", "fall"):
        T.append(constraint_table(ctx, f"D_setup_{rf}", "D", "PC", "setup_rising", rf, make_setup(rf)))
        T.append(constraint_table(ctx, f"D_hold_{rf}", "D", "PC", "hold_falling", rf, make_hold(rf)))
        T.append(constraint_table(ctx, f"D_holdr_{rf}", "D", "PC", "hold_rising", rf, make_hold_rise(rf)))
    return T


def tasks_sense(ctx):
    V = ctx.V
    T = []

    def en_arc(s, c):
        # EN's set-up edges (falling) share the capacitor of its timed rising edges: spaced by R
        R = ramp(s)
        W = settle(c, ctx.corner) + 2 * R
        f = ramp(FAST)
        tA = T0 + R / 2
        t1 = tA + 1.5 * R + 0.6 + R / 2
        t1e = t1 + R / 2 + W + 0.05
        t2 = t1e + 1.5 * R + 0.6 + R / 2
        tstop = t2 + R / 2 + W
        waves = {"EN": (V, [(tA, R, 0.0), (t1, R, V), (t1e, R, 0.0), (t2, R, V)]),
                 "A": (0.0, [(tA + 1.5 * R + 0.4, f, V), (t1e + 1.5 * R + 0.2, f, 0.0)]),
                 "A_N": (V, [(tA + 1.5 * R + 0.2, f, 0.0), (t1e + 1.5 * R + 0.4, f, V)])}
        return waves, {"Q": c}, tstop, [(True, t1, R, t1e - R / 2 - 0.02, True), (False, t2, R, tstop, True)], None

    def a_arc(s, c):
        R = ramp(s)
        W = settle(c, ctx.corner) + R
        t1 = T0 + 0.3 + R / 2
        waves = {"EN": (V, []), "A_N": (V, [(T0, ramp(FAST), 0.0)]), "A": (0.0, [(t1, R, V)])}
        return waves, {"Q": c}, t1 + R / 2 + W, [(True, t1, R, t1 + R / 2 + W, True)], None

    def an_arc(s, c):
        R = ramp(s)
        W = settle(c, ctx.corner) + R
        t1 = T0 + 0.3 + R / 2
        waves = {"EN": (V, []), "A": (V, [(T0, ramp(FAST), 0.0)]), "A_N": (0.0, [(t1, R, V)])}
        return waves, {"Q": c}, t1 + R / 2 + W, [(False, t1, R, t1 + R / 2 + W, True)], None

    T.append(arc_task(ctx, "EN_Q", "EN", "Q", "non_unate", "rising_edge", en_arc, passive="EN_idle"))
    T.append(arc_task(ctx, "A_Q", "A", "Q", "positive_unate", "combinational", a_arc))
    T.append(arc_task(ctx, "A_N_Q", "A_N", "Q", "negative_unate", "combinational", an_arc))
    T.append(toggle_task(ctx, "A_en0", "A", {"EN": 0.0, "A_N": 0.0}, "!EN", ["Q"], ns={"Q": 0.0, "QB": V}))
    T.append(toggle_task(ctx, "A_N_en0", "A_N", {"EN": 0.0, "A": 0.0}, "!EN", ["Q"], ns={"Q": 0.0, "QB": V}))
    T.append(toggle_task(ctx, "EN_idle", "EN", {"A": 0.0, "A_N": 0.0}, "!A&!A_N", ["Q"], ns={"Q": 0.0, "QB": V}))
    st = []
    for a, an in ((0, 0), (1, 0), (0, 1)):
        for en in (0, 1):
            for q in (0, 1):
                if en and a and not q or en and an and q:
                    continue
                when = "&".join(("" if v else "!") + n for n, v in (("A", a), ("A_N", an), ("EN", en), ("Q", q)))
                st.append((when, {"A": a, "A_N": an, "EN": en}, {"Q": q, "QB": 1 - q}, {"Q": q}))
    T.append(leakage_task(ctx, st))

    # related EN falling (the latch closes). setup: the rail rises tau before EN falls; pass: Q
    # moves to 50 % within 1.1 x the rail->Q reference delay (+2 ps) of the rail's 50 % and is
    # within 10 % of its new rail at the end. hold: the rail rises tau after EN falls; pass: Q
    # stays within 10 % of its old rail. Falling rails never change Q: rise constraints only.
    def make(pin, kind):
        rise_q = pin == "A"
        other = "A_N" if pin == "A" else "A"

        def gen(sd, sr, guess=None):
            Rd, Re = ramp(sd), ramp(sr)
            span = Rd + Re + SPAN_EXTRA
            f = ramp(FAST)
            t0 = T0 + 0.3        # after the other rail's fall at T0
            te0 = t0 + Rd / 2
            tend0 = te0 + Rd / 2 + settle(CONSTRAINT_LOAD, ctx.corner)

            def ref_w():
                return {"EN": (V, []), other: (V, [(T0, f, 0.0)]), pin: (0.0, [(te0, Rd, V)])}, None

            def build(tau, ref):
                te, td = place(Re, Rd, -tau if kind == "setup" else tau, t0)
                tend = max(te + Re / 2, td + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"EN": (V, [(te, Re, 0.0)]), other: (V, [(T0, f, 0.0)]), pin: (0.0, [(td, Rd, V)])}
                if kind == "setup":
                    tchk = td + 1.1 * ref + 0.002
                    p = ctx.point(f"{pin}{kind}", waves, tend, [m_at("Q", tchk), m_at("Q", tend)])
                    return p, lambda v: f_pulse(v[0], v[1], V, rise_q)
                if rise_q:
                    p = ctx.point(f"{pin}{kind}", waves, tend, [m_max("Q", te, tend)])
                    return p, lambda v: 0.1 * V - v[0]
                p = ctx.point(f"{pin}{kind}", waves, tend, [m_min("Q", te, tend)])
                return p, lambda v: v[0] - 0.9 * V
            return constraint_task(ctx, f"{pin} {kind} sd={sd} sr={sr}", build, -span, span,
                                   ref_delay(ctx, ref_w, "Q", rise_q, te0, Rd, tend0) if kind == "setup" else None,
                                   guess=guess)
        return gen

    for pin in ("A", "A_N"):
        for kind in ("setup", "hold"):
            T.append(constraint_table(ctx, f"{pin}_{kind}", pin, "EN", f"{kind}_falling", "rise", make(pin, kind)))
    return T


def tasks_mux(ctx):
    V = ctx.V
    T = []

    def arc(pin, sval):
        def b(s, c):
            R = ramp(s)
            W = settle(c, ctx.corner) + R
            t1 = T0 + R / 2
            t2 = t1 + R / 2 + W + R / 2
            tstop = t2 + R / 2 + W
            waves = {"S": (sval, []), pin: (0.0, [(t1, R, V), (t2, R, 0.0)])}
            return waves, {"X": c}, tstop, [(True, t1, R, t2 - R / 2 - 0.02, True), (False, t2, R, tstop, False)], None
        return b

    T.append(arc_task(ctx, "A0_X", "A0", "X", "positive_unate", "combinational", arc("A0", 0.0), passive="A0_sel1"))
    T.append(arc_task(ctx, "A1_X", "A1", "X", "positive_unate", "combinational", arc("A1", V), passive="A1_sel0"))
    T.append(toggle_task(ctx, "S_idle", "S", {"A0": 0.0, "A1": 0.0}, "!A0&!A1", ["X"]))
    T.append(toggle_task(ctx, "S_a0", "S", {"A0": V, "A1": 0.0}, "A0&!A1", ["X"], ns={"SL": 0.0, "SLN": V}))
    T.append(toggle_task(ctx, "A0_sel1", "A0", {"S": V, "A1": 0.0}, "S", ["X"]))
    T.append(toggle_task(ctx, "A1_sel0", "A1", {"S": 0.0, "A0": 0.0}, "!S", ["X"]))
    st = []
    for a0 in (0, 1):
        for a1 in (0, 1):
            for s in (0, 1):
                for sl in ((s,) if not (a0 or a1) else (0, 1)):
                    x = (a1 if sl else a0)
                    w = f"{'' if a0 else '!'}A0&{'' if a1 else '!'}A1&{'' if s else '!'}S"
                    if a0 != a1:
                        w += f"&{'' if x else '!'}X"
                    st.append((w, {"A0": a0, "A1": a1, "S": s}, {"SL": sl, "SLN": 1 - sl}, {"SL": sl, "X": x}))
    T.append(leakage_task(ctx, st))

    # S vs the rising edge of A0 or A1 (the edge that ends a both-low window closes the select
    # latch); the other clock stays low. Which outcome passes depends on the clock and on the
    # direction: the new selection must show the clock's pulse (setup of the newly selected
    # clock) or keep it out (setup of the newly deselected one), and mirrored for hold.
    # pulse: X reaches 50 % within 1.1 x the reference delay (+2 ps) and is above 90 % at the
    # end; quiet: X stays below 10 %.
    def make(clk, kind, rf):
        s0 = 0.0 if rf == "rise" else V
        s1 = V - s0
        sel_after = s1 if kind == "setup" else s0       # selection that must be in effect
        want_pulse = (sel_after > 0) == (clk == "A1")

        def gen(sd, sr, guess=None):
            Rd, Rc = ramp(sd), ramp(sr)
            span = Rd + Rc + SPAN_EXTRA
            tc0 = T0 + Rc / 2
            tend0 = tc0 + Rc / 2 + settle(CONSTRAINT_LOAD, ctx.corner)

            def ref_w():
                return {"S": (V if clk == "A1" else 0.0, []), clk: (0.0, [(tc0, Rc, V)])}, None

            def build(tau, ref):
                tc, ts = place(Rc, Rd, -tau if kind == "setup" else tau)
                tend = max(tc + Rc / 2, ts + Rd / 2) + settle(CONSTRAINT_LOAD, ctx.corner)
                waves = {"S": (s0, [(ts, Rd, s1)]), clk: (0.0, [(tc, Rc, V)])}
                if want_pulse:
                    p = ctx.point(f"{clk}{kind}{rf}", waves, tend, [m_at("X", tc + 1.1 * ref + 0.002), m_at("X", tend)])
                    return p, lambda v: f_pulse(v[0], v[1], V)
                p = ctx.point(f"{clk}{kind}{rf}", waves, tend, [m_max("X", 0, tend)])
                return p, lambda v: 0.1 * V - v[0]
            return constraint_task(ctx, f"S {kind} {rf} vs {clk} sd={sd} sr={sr}", build, -span, span,
                                   ref_delay(ctx, ref_w, "X", True, tc0, Rc, tend0) if want_pulse else None,
                                   guess=guess)
        return gen

    for clk in ("A0", "A1"):
        for kind in ("setup", "hold"):
            for rf in ("rise", "fall"):
                T.append(constraint_table(ctx, f"S_{kind}_{rf}_{clk}", "S", clk, f"{kind}_rising", rf,
                                          make(clk, kind, rf)))
    return T


TASKS = {"cmos_icg": tasks_icg, "if_sync": tasks_sync, "if_sense": tasks_sense, "cmos_clkmux2": tasks_mux}
