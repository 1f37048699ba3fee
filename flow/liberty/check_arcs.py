#!/usr/bin/env python3
"""Re-simulate every timing arc of the CMOS interface cells in ngspice and compare with the Liberty.

  check_arcs.py [--lib-dir lib/liberty] [--corners typ,slow,fast] [--out build/liberty/arcs]
                [--cells-dir DIR --extract DIR] [--damaged LIBDIR ...] [--jobs N] [--selftest]

Independent of char.py and cells.py (no code of theirs is used): the decks, sources,
measurements and pass criteria are written here; the netlist is Magic's extraction included as
it is, with pre_layout=0 added to every device (as the characterisation documents). The Liberty is
parsed here and its tables interpolated bilinearly, as an STA tool does.

Delay arcs (every timing group with a cell_rise/cell_fall table: 14 arcs, rise and fall counted
apart), at two points, (slew 0.3294 ns, load 0.0648 pF) on the grid and (0.25 ns, 0.05 pF)
between grid points: ideal ramps (20-80 % = the slew), delay 50-50 % and output transition
20-80 % each within 10 % of the table. Each instance checks its output is at its rail before the
edge and at the other rail at the end.

Constraint arcs (every setup/hold table: 22), at two points (constrained slew, related slew) =
(0.51636, 0.51636) and (0.0186, 1.263), with the criteria documented in flow/liberty/README.md
(written again here): the data edge placed at the table's value + m must pass, at the value - m
must fail, m = max(10 % of |value|, 10 ps) (the characterisation's bisection leaves 3 ps). Where
value - m would put the data edge before the bench's earliest position (if_sync hold_falling:
the data edge ending before PC starts to fall; the table then holds that bound) only the passing
side is checked.

Cells are drawn and extracted anew into <out>/cells and <out>/extract (removed first), unless
--cells-dir/--extract name folders made by the same run (every file must be there).
--damaged LIBDIR (repeatable): a damaged copy of lib/liberty must fail against the same
simulations. --selftest: a copy with one delay halved must fail.
Exit 0: committed Liberty within tolerance and every damaged copy fails; 1 otherwise; 2 bad input.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402  (corners, kit paths, cell names, fresh_cells: no bench code)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

DELAY_POINTS = [(0.3294, 0.0648), (0.25, 0.05)]
CONS_POINTS = [(0.51636, 0.51636), (0.0186, 1.263)]
TOL = 0.10
CONS_FLOOR = 0.010            # ns
CONS_LOAD = 0.0234            # pF on every output in constraint benches
FAST = 0.03                   # ns, full ramp of set-up edges
PREP = 6.0                    # ns from the set-up edges (at most 0.7 ns) to the measured edge, and
                              # after it: the output settles within 2 % of its rail (checked)


# --------------------------------------------------------------------------------- Liberty reading

def group_body(text, start):
    """Text inside the braces of the group whose '{' is at or after start."""
    i = text.index("{", start)
    depth, j = 0, i
    while True:
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
        j += 1


def _nums(s):
    return [float(x) for x in re.findall(r"[-0-9.eE+]+", s)]


def _table(body):
    i1 = _nums(re.search(r"index_1 \((.*?)\);", body).group(1))
    i2 = _nums(re.search(r"index_2 \((.*?)\);", body).group(1))
    vals = _nums(re.search(r"values \((.*?)\);", body, re.S).group(1).replace("\\", ""))
    if len(vals) != len(i1) * len(i2):
        raise ValueError(f"table with {len(vals)} values for {len(i1)} x {len(i2)}")
    return i1, i2, [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]


def timing_groups(text, cell):
    """[(pin, attributes dict, body)] of every timing () group of cell."""
    c = group_body(text, text.index(f"cell ({cell})"))
    out = []
    for pm in re.finditer(r"\bpin \((\w+)\)", c):
        p = group_body(c, pm.start())
        for m in re.finditer(r"timing \(\)", p):
            t = group_body(p, m.start())
            attrs = dict(re.findall(r"(related_pin|timing_type|timing_sense) : \"?(\w+)\"?;", t))
            out.append((pm.group(1), attrs, t))
    return out


def lib_table(text, cell, pin, related, table, ttype=None):
    """(index_1, index_2, values) of `table` in the timing group of cell/pin with related_pin
    (and timing_type, when given)."""
    for p, attrs, t in timing_groups(text, cell):
        if p == pin and attrs.get("related_pin") == related and (ttype is None or attrs.get("timing_type") == ttype):
            k = t.find(f"{table} (")
            if k >= 0:
                return _table(group_body(t, k))
    raise KeyError(f"{cell}/{pin}: no {table} related to {related}" + (f" ({ttype})" if ttype else ""))


def interp(i1, i2, v, x, y):
    """Bilinear interpolation (extrapolation at the edges) as STA tools do."""
    def seg(ix, q):
        for k in range(len(ix) - 2):
            if q <= ix[k + 1]:
                return k
        return len(ix) - 2
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - tx) * (1 - ty) * v[a][b] + tx * (1 - ty) * v[a + 1][b] + (1 - tx) * ty * v[a][b + 1]
            + tx * ty * v[a + 1][b + 1])


# --------------------------------------------------------------------------------- what is checked

# Delay arcs: (cell, related, out, output edge) -> how to produce it. The bench functions return
# {pin: (v0, [(t50 ns, full ramp ns, new level as a fraction of VDD)])}; `m` is the 50 % time of
# the measured edge, R its ramp. Levels are fractions of VDD.
def _delay_waves(cell, rel, out, edge, m, R):
    f, up = FAST, edge == "rise"
    if cell == "cmos_icg":
        return {"GATE": (1, []), "CLK": (0, [(m, R, 1)]) if up else (0, [(0.5, f, 1), (m, R, 0)])}
    if cell == "if_sync":
        d = 1 if out == "Y" else 0
        return {"D": (d, []), "PC": (0, [(m, R, 1)]) if up else (0, [(0.5, f, 1), (m, R, 0)])}
    if cell == "cmos_clkmux2":
        other = "A1" if rel == "A0" else "A0"
        return {"S": (1 if rel == "A1" else 0, []), other: (0, []),
                rel: (0, [(m, R, 1)]) if up else (0, [(0.5, f, 1), (m, R, 0)])}
    if cell == "if_sense":
        if rel == "EN":
            # Q starts at the other level (EN high with the opposite rail high), EN falls (latch
            # closed), the rails swap while EN is low, EN rises: Q follows the new rails
            on, off = ("A", "A_N") if up else ("A_N", "A")
            return {"EN": (1, [(0.3, f, 0), (m, R, 1)]), off: (1, [(0.5, f, 0)]), on: (0, [(0.7, f, 1)])}
        other = "A_N" if rel == "A" else "A"
        return {"EN": (1, []), other: (1, [(0.5, f, 0)]), rel: (0, [(m, R, 1)])}
    raise KeyError(cell)


def _in_edge(cell, rel, edge):
    """Direction of the related pin's measured edge."""
    if cell == "if_sense":
        return "rise"          # EN->Q rising_edge, A->Q rise, A_N->Q fall: all on a rising input
    return edge                # positive_unate arcs


def delay_arcs(text):
    """Every (cell, related, out, edge) with a cell_<edge> table in the Liberty text."""
    arcs = []
    for cell in C.CELLS:
        for pin, attrs, t in timing_groups(text, cell):
            if "timing_sense" not in attrs:
                continue
            for edge in ("rise", "fall"):
                if f"cell_{edge} (" in t:
                    arcs.append((cell, attrs["related_pin"], pin, edge))
    return arcs


def constraint_arcs(text):
    """Every (cell, pin, related, timing_type, rise|fall) constraint table."""
    out = []
    for cell in C.CELLS:
        for pin, attrs, t in timing_groups(text, cell):
            tt = attrs.get("timing_type", "")
            if tt.startswith(("setup_", "hold_")):
                for rf in ("rise", "fall"):
                    if f"{rf}_constraint (" in t:
                        out.append((cell, pin, attrs["related_pin"], tt, rf))
    return out


# Constraint benches. A bench is a dict: waves (as above), the criterion ("pulse": output `on`
# at 50 % by tchk and at 90 % at the end; "quiet": output stays within 10 % of its rail; optional
# "off": an output that must stay below 10 % too), and the reference (waves and the edge its delay
# is measured from) that sets tchk = t_from + 1.1 x reference delay + 2 ps.
def cons_bench(key, tau, sd, sr, t0):
    """key = (cell, pin, related, ttype, rf); tau in ns (setup: data edge tau before the related
    edge; hold: tau after). Returns (bench dict, earliest allowed tau or None)."""
    cell, pin, rel, ttype, rf = key
    Rd, Rr = sd / 0.6, sr / 0.6
    kind = ttype.split("_")[0]
    d0 = 0 if rf == "rise" else 1
    d1 = 1 - d0
    f = FAST

    def placed(lead=0.0):
        """50 % times of the related and the data edge, the earlier starting at t0 + lead."""
        off = -tau if kind == "setup" else tau            # data relative to related
        first = min(-Rr / 2, off - Rd / 2)
        tr = t0 + lead - first
        return tr, tr + off

    if cell == "cmos_icg":
        tr, td = placed()
        pulse = (kind == "setup") == (rf == "rise")
        b = {"waves": {"GATE": (d0, [(td, Rd, d1)]), "CLK": (0, [(tr, Rr, 1)])}, "on": "GCLK",
             "crit": "pulse" if pulse else "quiet", "t_from": tr,
             "ref": ({"GATE": (1, []), "CLK": (0, [(t0 + Rr / 2, Rr, 1)])}, "CLK", t0 + Rr / 2)}
        return b, None
    if cell == "if_sync" and ttype in ("setup_rising", "hold_rising"):
        tr, td = placed()
        keep = d1 if kind == "setup" else d0              # the D value PC must pass on
        on, off = ("Y", "Y_N") if keep else ("Y_N", "Y")
        b = {"waves": {"D": (d0, [(td, Rd, d1)]), "PC": (0, [(tr, Rr, 1)])}, "on": on, "off": off,
             "crit": "pulse", "t_from": tr,
             "ref": ({"D": (keep, []), "PC": (0, [(t0 + Rr / 2, Rr, 1)])}, "PC", t0 + Rr / 2)}
        return b, None
    if cell == "if_sync" and ttype == "hold_falling":
        t1 = t0 + Rr / 2                                   # PC rises (Y or Y_N follows D = d0)
        tr = t1 + Rr + Rd + 1.5                            # PC falls: the latch closes
        td = tr + tau
        b = {"waves": {"D": (d0, [(td, Rd, d1)]), "PC": (0, [(t1, Rr, 1), (tr, Rr, 0)])},
             "on": "Y" if rf == "rise" else "Y_N", "crit": "quiet", "t_from": tr, "ref": None}
        return b, -(Rd + Rr) / 2                           # data edge ends as PC starts to fall
    if cell == "if_sense":
        other = "A_N" if pin == "A" else "A"
        lead = 0.4                                         # the other rail falls before
        tr, td = placed(lead)
        rise_q = pin == "A"
        b = {"waves": {"EN": (1, [(tr, Rr, 0)]), other: (1, [(t0 + 0.1, f, 0)]), pin: (0, [(td, Rd, 1)])},
             "on": "Q", "crit": ("pulse" if rise_q else "pulse_down") if kind == "setup" else
             ("quiet" if rise_q else "quiet_high"), "t_from": td if kind == "setup" else tr,
             "ref": ({"EN": (1, []), other: (1, [(t0 + 0.1, f, 0)]), pin: (0, [(t0 + lead + Rd / 2, Rd, 1)])},
                     pin, t0 + lead + Rd / 2) if kind == "setup" else None}
        return b, None
    if cell == "cmos_clkmux2":
        tr, td = placed()
        other = "A1" if rel == "A0" else "A0"
        sel_after = d1 if kind == "setup" else d0
        pulse = (sel_after == 1) == (rel == "A1")
        b = {"waves": {"S": (d0, [(td, Rd, d1)]), rel: (0, [(tr, Rr, 1)]), other: (0, [])}, "on": "X",
             "crit": "pulse" if pulse else "quiet", "t_from": tr,
             "ref": ({"S": (1 if rel == "A1" else 0, []), rel: (0, [(t0 + Rr / 2, Rr, 1)]), other: (0, [])},
                     rel, t0 + Rr / 2)}
        return b, None
    raise KeyError(f"no bench for {key}")


# --------------------------------------------------------------------------------- decks

OUTPUTS = {"cmos_icg": ["GCLK"], "if_sync": ["Y", "Y_N"], "if_sense": ["Q"], "cmos_clkmux2": ["X"]}


def netlist(cell, extract_dir, work):
    """Magic's netlist as it is, with pre_layout=0 on every device (and $ comments dropped)."""
    src = os.path.join(extract_dir, cell + ".spice")
    out, ports = [], None
    for line in open(src):
        line = line.split("$")[0].rstrip()
        w = line.split()
        if w[:1] == [".subckt"] and len(w) > 2 and w[1] == cell:
            ports = w[2:]
        if w and w[0][0].upper() == "X":
            line += " pre_layout=0"
        out.append(line)
    if not ports:
        C._fail(f"check_arcs.py: {src}: no .subckt {cell}")
    path = os.path.join(work, cell + ".arcs.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return os.path.abspath(path), ports


def pwl(v0, edges, V):
    pts = [(0.0, v0 * V)]
    for t, r, lv in edges:
        pts += [((t - r / 2) * 1e-9, pts[-1][1]), ((t + r / 2) * 1e-9, lv * V)]
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b < a:
            raise ValueError("overlapping edges")
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def instance(pfx, cell, ports, waves, loads, V):
    """Source and instance lines of one copy of the cell; its nets are <pfx>_<pin>."""
    L = []
    for pin, (v0, edges) in waves.items():
        L.append(f"V{pfx}_{pin} {pfx}_{pin} 0 {pwl(v0, edges, V)}")
    conn = {p: f"{pfx}_{p}" for p in ports}
    conn.update(VDD="VDD", VSS="VSS")
    missing = [p for p in ports if p not in ("VDD", "VSS") and p not in waves and p not in loads]
    if missing:
        raise KeyError(f"{cell}: no source or load for {missing}")
    L.append(f"X{pfx} " + " ".join(conn[p] for p in ports) + f" {cell}")
    for o, c in loads.items():
        L.append(f"C{pfx}_{o} {pfx}_{o} 0 {c * 1e-12:.6g}")
    return L


def deck(corner, cell, net, insts, tstop, tmax, meas):
    section, V, temp, _ = C.CORNERS[corner]
    L = [f"* check_arcs.py: {cell} at {corner}", f".lib cornerMOSlv.lib {section}", f".include {net}",
         f".temp {temp}", ".option trtol=1 reltol=1e-4", f"VDD VDD 0 {V}", "VSS VSS 0 0"]
    for x in insts:
        L += x
    L += [".control", f"tran 1p {tstop * 1e-9:.6g} 0 {tmax * 1e-9:.6g}"]
    for name, m in meas:
        L.append(f"meas tran {name} {m}")
        L.append(f'echo "R {name} $&{name}"')
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def s_(t):
    return f"{t * 1e-9:.6g}"


def delay_job(corner, arc, slew, load, nets):
    cell, rel, out, edge = arc
    V = C.CORNERS[corner][1]
    R = slew / 0.6
    m = PREP + R / 2
    waves = _delay_waves(cell, rel, out, edge, m, R)
    loads = {o: load for o in OUTPUTS[cell]}
    net, ports = nets[cell]
    ie = _in_edge(cell, rel, edge)
    t_look = m - R / 2 - 0.01
    tstop = m + R / 2 + PREP
    pre, post = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
    a, b = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    meas = [("d", f"trig v(i_{rel}) val={V / 2:.6g} {ie}=1 td={s_(t_look)} targ v(i_{out}) val={V / 2:.6g} "
                  f"{edge}=1 td={s_(t_look)}"),
            ("t", f"trig v(i_{out}) val={a * V:.6g} {edge}=1 td={s_(t_look)} targ v(i_{out}) val={b * V:.6g} "
                  f"{edge}=1 td={s_(t_look)}"),
            ("vpre", f"find v(i_{out}) at={s_(t_look)}"), ("vend", f"find v(i_{out}) at={s_(tstop - 0.01)}")]
    text = deck(corner, cell, net, [instance("i", cell, ports, waves, loads, V)], tstop, 0.01, meas)
    name = f"delay_{corner}_{cell}_{rel}_{out}_{edge}_{slew}_{load}"

    def decode(r):
        if r.get("vpre") is None or abs(r["vpre"] - pre * V) > 0.02 * V:
            raise RuntimeError(f"output at {r.get('vpre')} V before the edge, not at its rail")
        if r.get("vend") is None or abs(r["vend"] - post * V) > 0.02 * V:
            raise RuntimeError(f"output at {r.get('vend')} V at the end, not settled")
        if r.get("d") is None or r.get("t") is None:
            raise RuntimeError("no delay or transition measured")
        return r["d"] * 1e9, r["t"] * 1e9
    return name, text, decode


CRIT_OUT = {"pulse": 1, "pulse_down": 0, "quiet": 0, "quiet_high": 1}


# --------------------------------------------------------------------------------- running

def ngspice(work, name, text):
    with open(os.path.join(work, name + ".sp"), "w") as f:
        f.write(text)
    env = pdk.env()
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, capture_output=True, text=True, env=env)
    with open(os.path.join(work, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    res = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if w[:1] == ["R"] and len(w) >= 2:
            try:
                res[w[1]] = float(w[2]) if len(w) > 2 else None
            except ValueError:
                res[w[1]] = None
    return res


CRIT_OUT = {"pulse": 1, "pulse_down": 0, "quiet": 0, "quiet_high": 1}


def run_cons(work, corner, key, sd, sr, tau_lib, nets):
    """The data edge at tau + m (must pass) and at tau - m (must fail, unless that is before the
    bench's earliest position). A pulse criterion needs the reference delay first (its own deck:
    ngspice's `meas ... at=` takes a number). -> ({"pass"|"fail": (tau, passed)}, reference delay)."""
    cell = key[0]
    V = C.CORNERS[corner][1]
    net, ports = nets[cell]
    mg = max(TOL * abs(tau_lib), CONS_FLOOR)
    t0 = 0.5
    loads = {o: CONS_LOAD for o in OUTPUTS[cell]}
    name = f"cons_{corner}_{'_'.join(key)}_{sd}_{sr}_{tau_lib:.6g}"
    tests = [("pass", tau_lib + mg)]
    b0, lo = cons_bench(key, tau_lib + mg, sd, sr, t0)
    if lo is None or tau_lib - mg >= lo - 1e-9:
        tests.append(("fail", tau_lib - mg))
    ref = None
    if b0["crit"].startswith("pulse"):
        rw, rpin, rt = b0["ref"]
        up = CRIT_OUT[b0["crit"]] == 1
        tstop = max(t + r / 2 for _, e in rw.values() for t, r, _ in e) + 3.0
        r = ngspice(work, name + "_ref", deck(corner, cell, net, [instance("r", cell, ports, rw, loads, V)], tstop,
                                               0.005, [("refd", f"trig v(r_{rpin}) val={V / 2:.6g} rise=1 "
                                                        f"td={s_(rt - 0.3)} targ v(r_{b0['on']}) val={V / 2:.6g} "
                                                        f"{'rise' if up else 'fall'}=1 td={s_(rt - 0.3)}")]))
        if r.get("refd") is None:
            raise RuntimeError(f"{name}: no reference delay")
        ref = r["refd"] * 1e9
    insts, meas, plan, tend = [], [], {}, 0.0
    for tag, tau in tests:
        b, _ = cons_bench(key, tau, sd, sr, t0)
        te = max(t + r / 2 for _, e in b["waves"].values() for t, r, _ in e) + 3.0
        tend = max(tend, te)
        plan[tag] = (tau, b)
        p = tag[0]
        insts.append(instance(p, cell, ports, b["waves"], loads, V))
        if b["crit"].startswith("pulse"):
            meas.append((f"{p}chk", f"find v({p}_{b['on']}) at={s_(b['t_from'] + 1.1 * ref + 0.002)}"))
            meas.append((f"{p}end", f"find v({p}_{b['on']}) at={s_(te - 0.01)}"))
        elif b["crit"] == "quiet":
            meas.append((f"{p}ext", f"max v({p}_{b['on']}) from={s_(0.05)} to={s_(te - 0.01)}"))
        else:
            meas.append((f"{p}ext", f"min v({p}_{b['on']}) from={s_(b['t_from'] - 0.2)} to={s_(te - 0.01)}"))
        if b.get("off"):
            meas.append((f"{p}off", f"max v({p}_{b['off']}) from={s_(0.05)} to={s_(te - 0.01)}"))
    r = ngspice(work, name, deck(corner, cell, net, insts, tend, 0.005, meas))
    out = {}
    for tag, (tau, b) in plan.items():
        p = tag[0]
        crit = b["crit"]
        try:
            if crit == "pulse":
                ok = r[f"{p}chk"] >= 0.5 * V and r[f"{p}end"] >= 0.9 * V
            elif crit == "pulse_down":
                ok = r[f"{p}chk"] <= 0.5 * V and r[f"{p}end"] <= 0.1 * V
            elif crit == "quiet":
                ok = r[f"{p}ext"] <= 0.1 * V
            else:
                ok = r[f"{p}ext"] >= 0.9 * V
            if b.get("off"):
                ok = ok and r[f"{p}off"] <= 0.1 * V
        except (KeyError, TypeError):
            raise RuntimeError(f"{name}: measurement missing ({sorted(k for k, v in r.items() if v is None)})")
        out[tag] = (tau, ok)
    return out, ref


class Sim:
    """The simulations of one run: netlists once, delay benches once, constraint benches per
    (corner, arc, point, table value), cached: a damaged Liberty reruns only what it changes."""

    def __init__(self, work, extract_dir, jobs):
        self.work, self.jobs = work, jobs
        os.makedirs(work, exist_ok=True)
        C.prepare_work(work)
        self.nets = {c: netlist(c, extract_dir, work) for c in C.CELLS}
        self.delay = {}
        self.cons = {}
        self.runs = 0

    def results(self, lib_text, corners):
        """-> (delay results, constraint results) for the arcs and values of this Liberty."""
        dkeys, ckeys = [], []
        for corner in corners:
            text = lib_text[corner]
            for arc in delay_arcs(text):
                for slew, load in DELAY_POINTS:
                    dkeys.append((corner, arc, slew, load))
            for key in constraint_arcs(text):
                for sd, sr in CONS_POINTS:
                    try:
                        tau = interp(*lib_table(text, key[0], key[1], key[2], f"{key[4]}_constraint", key[3]), sd, sr)
                    except (KeyError, ValueError, AttributeError):
                        tau = None
                    ckeys.append((corner, key, sd, sr, None if tau is None else round(tau, 9)))

        def run_d(k):
            name, text, decode = delay_job(*k, self.nets)
            r = ngspice(self.work, name, text)
            try:
                return k, decode(r), None
            except RuntimeError as e:
                return k, None, f"{name}: {e}"

        def run_c(k):
            if k[4] is None:
                return k, None, "Liberty constraint table missing or unreadable"
            try:
                return k, run_cons(self.work, *k[:4], k[4], self.nets), None
            except RuntimeError as e:
                return k, None, str(e)
        todo_c = [k for k in dict.fromkeys(ckeys) if k not in self.cons]
        todo_d = [k for k in dict.fromkeys(dkeys) if k not in self.delay]
        self.runs += len(todo_c) + len(todo_d)
        with cf.ThreadPoolExecutor(max_workers=self.jobs) as ex:
            fc = [ex.submit(run_c, k) for k in todo_c]
            fd = [ex.submit(run_d, k) for k in todo_d]
            for f in fc:
                k, v, e = f.result()
                self.cons[k] = (v, e)
            for f in fd:
                k, v, e = f.result()
                self.delay[k] = (v, e)
        return ([(k, *self.delay[k]) for k in dkeys], [(k, *self.cons[k]) for k in ckeys])


# --------------------------------------------------------------------------------- comparing

def read_libs(lib_dir, corners):
    texts = {}
    for corner in corners:
        f = os.path.join(lib_dir, f"{C.LIBNAME}_{C.CORNERS[corner][3]}.lib")
        if not os.path.isfile(f):
            C._fail(f"check_arcs.py: {f} missing")
        texts[corner] = open(f).read()
    return texts


# Arcs each cell must have (flow/liberty/README.md): a Liberty that lost one fails, it is not
# checked by omission.
EXPECTED = {"cmos_icg": (2, 4), "if_sync": (4, 6), "if_sense": (4, 4), "cmos_clkmux2": (4, 8)}


def compare(texts, dres, cres):
    """-> (errors, rows, worst delay/transition error (fraction, what), (delay comparisons,
    constraint checks, of them with both sides))."""
    errs, rows = [], []
    for corner, text in texts.items():
        for cell, (nd, nc) in EXPECTED.items():
            gd = sum(a[0] == cell for a in delay_arcs(text))
            gc = sum(k[0] == cell for k in constraint_arcs(text))
            if (gd, gc) != (nd, nc):
                errs.append(f"{corner} {cell}: {gd} delay arcs and {gc} constraint arcs in the Liberty, "
                            f"expected {nd} and {nc}")
    worst = (0.0, "")
    for (corner, arc, slew, load), val, err in dres:
        cell, rel, out, edge = arc
        what = f"{corner:4s} {cell:12s} {rel}->{out} {edge:4s} slew {slew:6.4f} load {load:6.4f}"
        if err:
            errs.append(f"{what}: {err}")
            continue
        dsim, tsim = val
        try:
            dlib = interp(*lib_table(texts[corner], cell, out, rel, f"cell_{edge}"), slew, load)
            tlib = interp(*lib_table(texts[corner], cell, out, rel, f"{edge}_transition"), slew, load)
        except (KeyError, ValueError, AttributeError) as e:
            errs.append(f"{what}: Liberty table missing or unreadable ({e})")
            continue
        ed, et = (dlib - dsim) / dsim, (tlib - tsim) / tsim
        ok = abs(ed) <= TOL and abs(et) <= TOL
        for e, k in ((ed, "delay"), (et, "transition")):
            if abs(e) > abs(worst[0]):
                worst = (e, f"{corner} {cell} {rel}->{out} {edge} {k} slew {slew} load {load}")
        rows.append(f"{what}: delay sim {dsim:.4f} lib {dlib:.4f} ({ed * 100:+.1f} %), transition sim {tsim:.4f} "
                    f"lib {tlib:.4f} ({et * 100:+.1f} %){'' if ok else '  FAIL'}")
        if not ok:
            errs.append(rows[-1])
    ncons = two = 0
    for (corner, key, sd, sr, tau), val, err in cres:
        cell, pin, rel, ttype, rf = key
        what = f"{corner:4s} {cell:12s} {pin} {ttype} {rf} vs {rel} (sd {sd}, sr {sr})"
        if err:
            errs.append(f"{what}: {err}")
            continue
        ncons += 1
        tests, ref = val
        tp, okp = tests["pass"]
        tf, okf = tests.get("fail", (None, None))
        bad = [] if okp else [f"fails at {tp:+.4f} ns (table + margin)"]
        if tf is not None:
            two += 1
            if okf:
                bad.append(f"passes at {tf:+.4f} ns (table - margin)")
        rows.append(f"{what}: table {tau:+.4f} ns; at {tp:+.4f} {'passes' if okp else 'FAILS'}"
                    + (f", at {tf:+.4f} {'PASSES' if okf else 'fails'}" if tf is not None
                       else ", lower side at the bench's bound (not checked)")
                    + (f"  FAIL: {'; '.join(bad)}" if bad else ""))
        if bad:
            errs.append(rows[-1])
    return errs, rows, worst, (len(dres), ncons, two)


def halve_one(src, dst, corner):
    """The selftest's damage: a copy of src with the if_sense EN->Q cell_rise value at (slew
    0.3294, load 0.0648) (row 4, column 4) halved at one corner."""
    for f in os.listdir(src):
        if os.path.isfile(os.path.join(src, f)):
            shutil.copy(os.path.join(src, f), dst)
    path = os.path.join(dst, f"{C.LIBNAME}_{C.CORNERS[corner][3]}.lib")
    text = open(path).read()
    c0 = text.index("cell (if_sense)")
    k = text.index("cell_rise (", text.index('related_pin : "EN"', c0))
    v0 = text.index("values (", k)
    rows_txt = re.findall(r'"([^"]*)"', text[v0:text.index(");", v0)])
    row = rows_txt[3].split(", ")
    row[3] = f"{float(row[3]) / 2:.5g}"
    old, new = '"' + rows_txt[3] + '"', '"' + ", ".join(row) + '"'
    j = text.index(old, v0)
    with open(path, "w") as f:
        f.write(text[:j] + new + text[j + len(old):])


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib-dir", default=os.path.join(C.ROOT, "lib/liberty"))
    ap.add_argument("--corners", default=",".join(C.CORNERS))
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build/liberty/arcs"),
                    help="work folder (removed and made anew)")
    ap.add_argument("--cells-dir", help="cells drawn by the same run (with --extract)")
    ap.add_argument("--extract", help="their extraction, made by the same run")
    ap.add_argument("--damaged", action="append", default=[], help="a damaged copy of lib/liberty: must fail")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--verbose", action="store_true", help="print every comparison")
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    corners = [c for c in C.CORNERS if c in a.corners.split(",")]
    bad = [c for c in a.corners.split(",") if c not in C.CORNERS]
    if bad or not corners:
        C._fail(f"check_arcs.py: unknown corner {bad[0] if bad else a.corners!r} (typ, slow, fast)")
    if bool(a.cells_dir) != bool(a.extract):
        C._fail("check_arcs.py: --cells-dir and --extract go together")
    for d in [a.lib_dir] + a.damaged:
        if not os.path.isdir(d):
            C._fail(f"check_arcs.py: {d} missing")
    t0 = time.time()
    a.out = os.path.abspath(a.out)
    if os.path.exists(a.out):
        shutil.rmtree(a.out)
    os.makedirs(a.out)
    if a.extract:
        _, extract = C.cells_in(a.cells_dir, a.extract)
    else:
        _, extract = C.fresh_cells(os.path.join(a.out, "cells"), os.path.join(a.out, "extract"))
    sim = Sim(os.path.join(a.out, "sim"), extract, a.jobs)
    texts = read_libs(a.lib_dir, corners)
    errs, rows, worst, (nd, nc, two) = compare(texts, *sim.results(texts, corners))
    with open(os.path.join(a.out, "arcs.txt"), "w") as f:
        f.write("\n".join(rows) + "\n")
    for r in (rows if a.verbose else []):
        print(r)
    for e in errs:
        print("ERROR " + e)
    narcs = nd // len(DELAY_POINTS)
    print(f"arc check ({','.join(corners)}): {narcs // len(corners)} delay arcs x {len(corners)} corners x "
          f"{len(DELAY_POINTS)} points = {nd} comparisons, worst error {worst[0] * 100:+.1f} % ({worst[1]}); "
          f"{nc // len(corners) // len(CONS_POINTS)} constraint arcs x {len(corners)} x {len(CONS_POINTS)} = {nc} "
          f"checks ({two} on both sides); {len(errs)} failing; {sim.runs} benches, {time.time() - t0:.0f} s "
          f"(every row: {os.path.join(a.out, 'arcs.txt')})")
    rc = 1 if errs else 0
    damaged = [(d, d) for d in a.damaged]
    tmp = None
    if a.selftest:
        tmp = tempfile.mkdtemp()
        halve_one(a.lib_dir, tmp, corners[0])
        damaged.append((tmp, f"selftest ({corners[0]} if_sense EN->Q cell_rise at (0.3294, 0.0648) halved)"))
    for d, name in damaged:
        tx = read_libs(d, corners)
        n0 = sim.runs
        e2, _, _, _ = compare(tx, *sim.results(tx, corners))
        print(f"damaged copy {name}: {len(e2)} failing ({sim.runs - n0} benches rerun)"
              + (f"; first: {' '.join(e2[0].split())[:300]}" if e2 else ""))
        if not e2:
            print(f"ERROR damaged copy {name} passed")
            rc = 1
    if tmp:
        shutil.rmtree(tmp)
    return rc


if __name__ == "__main__":
    sys.exit(main())
