"""Shared pieces of the power-clock generator (issue 4) simulation flow.

Reads the hand-written CDL of pcg_drv / pcg_clamp_gs / pcg_clamp_ref, turns it into ngspice
subcircuits that call the kit's model subcircuits, writes ring and DC benches from the templates
beside this file, runs `ngspice -b` (many points in parallel) and measures the waveforms.
Plain Python 3 (no numpy), so it runs under python3 or /opt/eda/bin/python3.
"""
import bisect
import math
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
CDL_DIR = os.path.join(ROOT, "cdl")
import pdk  # noqa: E402  (the kit's location and the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
CELLS = ("pcg_drv", "pcg_drv_hv", "pcg_clamp_gs", "pcg_clamp_ref")
DRIVERS = ("pcg_drv", "pcg_drv_hv")

# Corners as the kit Liberty names them: typ 1.20 V 25 C, slow 1.08 V 125 C (the report's two);
# fast 1.32 V -40 C joins them in the start-up and swing checks (ALL_CORNERS).
CORNERS = {"typ": ("mos_tt", 1.20, 25.0), "slow": ("mos_ss", 1.08, 125.0)}
ALL_CORNERS = dict(CORNERS, fast=("mos_ff", 1.32, -40.0))


# The kit's passive corners beside a MOS corner (cornerRES.lib, cornerCAP.lib): typ with typ; the slow
# MOS corner with the passives' worst case (rhigh and cap_cmim at their high end: the slow RC), the fast
# one with their best case.
PASSIVE_CORNER = {"mos_tt": "typ", "mos_ss": "wcs", "mos_ff": "bcs"}


def libs(model, texts):
    """The kit's model libraries a deck needs: sg13_lv always, sg13_hv when a subcircuit uses it, the
    resistor and MIM capacitor libraries when a deck holds rhigh / cap_cmim."""
    out = [".lib cornerMOSlv.lib %s" % model]
    if any("sg13_hv_" in t for t in texts):
        out.append(".lib cornerMOShv.lib %s" % model)
    if any(re.search(r"\brhigh\b|\brppd\b|\brsil\b", t) for t in texts):
        out.append(".lib cornerRES.lib res_%s" % PASSIVE_CORNER.get(model, "typ"))
    if any("cap_cmim" in t for t in texts):
        out.append(".lib cornerCAP.lib cap_%s" % PASSIVE_CORNER.get(model, "typ"))
    return "\n".join(out)

# Paper's nominal load and tank (bargagli-stoffi...txt line 66).
RE, CE, LIND = 2e6, 500e-15, 1e-3
# Chosen references of pcg_clamp_ref (sweep stage S3b): VREFP = VDD - 0.20 V, VREFN = VSS + 0.15 V.
REF_DP, REF_DN = 0.20, 0.15


# ---------------------------------------------------------------- CDL -> ngspice
def read_cdl(cell, path=None):
    """Return (pins, devices) of one hand-written CDL file; devices keep their order.
    MOS lines (M name d g s b model w= l= ...), the kit's poly resistors in their three-terminal CDL
    form (R name n1 n2 substrate rhigh w= l= ...) and MIM capacitors (C name plus minus cap_cmim w= l=)."""
    pins, devs = None, []
    for line in open(path or os.path.join(CDL_DIR, cell + ".cdl")):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            pins = tok[2:]
        elif tok[0][0] in "Mm":
            par = dict(t.split("=", 1) for t in tok[6:])
            devs.append({"name": tok[0], "nets": tok[1:5], "model": tok[5], "par": par})
        elif tok[0][0] in "Rr" and len(tok) > 4 and tok[4] in ("rhigh", "rppd", "rsil"):
            par = dict(t.split("=", 1) for t in tok[5:])
            devs.append({"name": tok[0], "nets": tok[1:4], "model": tok[4], "par": par})
        elif tok[0][0] in "Cc" and len(tok) > 3 and tok[3] == "cap_cmim":
            par = dict(t.split("=", 1) for t in tok[4:])
            devs.append({"name": tok[0], "nets": tok[1:3], "model": tok[3], "par": par})
    if pins is None:
        raise SystemExit("no .SUBCKT in cdl/%s.cdl" % cell)
    return pins, devs


def read_recipe(recipe):
    """A planted-fault recipe (TOML: cell, [[rewire]] device / terminal / net); SystemExit with one line
    when it cannot be read."""
    import tomllib
    try:
        with open(recipe, "rb") as f:
            rec = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SystemExit("%s: %s" % (recipe, e))
    if not isinstance(rec.get("cell"), str) or not os.path.isfile(os.path.join(CDL_DIR, rec["cell"] + ".cdl")):
        raise SystemExit("%s: no cell with a CDL named (cell = %r)" % (recipe, rec.get("cell")))
    for rw in rec.get("rewire", []):
        if not (isinstance(rw, dict) and {"device", "terminal", "net"} <= set(rw)):
            raise SystemExit("%s: every [[rewire]] needs device, terminal and net" % recipe)
    return rec


def cdl_fault(recipe):
    """A planted fault on a hand-written CDL: the TOML recipe names the cell and, per [[rewire]] entry, a
    device, its terminal (1 = the first net after the name) and the net it lands on instead. Returns
    (cell, path of the faulty CDL in a temporary file; the caller removes it)."""
    rec = read_recipe(recipe)
    cell = rec["cell"]
    lines = open(os.path.join(CDL_DIR, cell + ".cdl")).read().splitlines()
    for rw in rec.get("rewire", []):
        hit = [i for i, l in enumerate(lines) if l.split() and l.split()[0] == rw["device"]]
        if len(hit) != 1:
            raise SystemExit("%s: device %s found %d times in cdl/%s.cdl" % (recipe, rw["device"], len(hit), cell))
        tok = lines[hit[0]].split()
        tok[int(rw["terminal"])] = rw["net"]
        lines[hit[0]] = " ".join(tok)
    fd, path = tempfile.mkstemp(prefix="fault_%s_" % cell, suffix=".cdl")
    with os.fdopen(fd, "w") as f:
        f.write("\n".join(lines) + "\n")
    return cell, path


def um(x):
    """Width/length in um on the 5 nm grid, as a CDL/SPICE value with the u suffix."""
    return "%.3fu" % (round(x / 0.005) * 0.005)


def parse_um(v):
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", v)
    if not m:
        raise SystemExit("bad size %r (use SI with u or n)" % v)
    return float(m.group(1)) * (1e-3 if m.group(2) == "n" else 1.0 if m.group(2) else 1e6)


# Extracted netlists (flow/extract, `make extract`), for the post-layout ring.
EXTRACT_DIR = os.environ.get("PCG_EXTRACT_DIR", os.path.join(ROOT, "build", "extract"))
# how a testbench ties the extracted well / substrate ports (flow/extract/extract.py TIES)
EXTRACT_TIES = {"VNW": "VDD", "VSUB": "VSS"}
DEVICE_MODELS = ("rhigh", "rppd", "rsil", "cap_cmim")  # besides the sg13_* MOS models


def extracted_path(cell):
    return os.path.join(EXTRACT_DIR, cell + ".spice")


def logical_lines(text):
    """SPICE lines with the '+' continuations joined (comments kept as they are)."""
    out = []
    for l in text.splitlines():
        if l.startswith("+") and out:
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l)
    return out


def device_of(line):
    """(name, nets, model, {param: value}) of a device line of a CDL or extracted netlist (a MOS, a kit
    resistor or a MIM capacitor, as M/R/C or as an X subcircuit call), or None for anything else
    (parasitic R and C, comments, .subckt)."""
    tok = line.split()
    if not tok or tok[0][0] not in "MmXxRrCc":
        return None
    pos = [t for t in tok[1:] if "=" not in t]
    if not pos:
        return None
    model = pos[-1]
    if not (model.startswith("sg13_") or model in DEVICE_MODELS):
        return None
    par = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    return tok[0], pos[:-1], model, par


def extracted_device_line(line):
    """One device line of Magic's extraction as ngspice takes it with the kit's models. MOS: the model's
    layout estimate off (pre_layout=0: the parasitics are extracted). rhigh (an rsubcircuit) and cap_cmim
    (a csubcircuit) in Magic's own form: as X calls of the kit's subcircuits (rhigh 1 2 bn with w, l;
    cap_cmim PLUS MINUS with w, l and no m), sizes with their unit."""
    d = device_of(line)
    if d is None:
        return line
    name, nets, model, par = d
    if model.startswith("sg13_"):
        return line + " pre_layout=0" if name[0] in "Xx" else line
    keep = {}
    for k, v in par.items():
        k = k.lower()
        if k in ("w", "l"):
            keep[k] = v if re.search(r"[a-z]$", v, re.I) else "%gu" % float(v)  # a bare number is um
        elif k == "m" and model != "cap_cmim":  # the kit's cap_cmim has no m
            keep[k] = v
    want = 2 if model == "cap_cmim" else 3
    if len(nets) != want:
        raise SystemExit("extracted %s has %d terminals, the kit's subcircuit %d: %s" % (model, len(nets), want, line))
    xname = name if name[0] in "Xx" else "X" + name
    return "%s %s %s %s" % (xname, " ".join(nets), model, " ".join("%s=%s" % kv for kv in keep.items()))


def extracted_text(cell, path=None):
    """The Magic-extracted subcircuit of a cell, its device lines as extracted_device_line writes them.
    The ports keep the CDL's names. path: another extracted netlist of the cell (a planted fault)."""
    path = path or extracted_path(cell)
    if not os.path.isfile(path):
        raise SystemExit("no extracted netlist %s (run make extract, or set PCG_EXTRACT_DIR)" % path)
    with open(path) as f:
        lines = logical_lines(f.read())
    return "\n".join(extracted_device_line(l) for l in lines)


def subckt_text(cell, over=None, netlist="cdl", path=None):
    """The cell's ngspice .subckt from its CDL or its extraction; path: another file of the same form."""
    if netlist == "extracted":
        if over:
            raise SystemExit("size overrides apply to the CDL only")
        return extracted_text(cell, path)
    return cdl_subckt_text(cell, over, path)


def extracted_fault(recipe, path=None):
    """A planted fault (the cdl_fault recipe) on the EXTRACTED netlist of its cell. Each [[rewire]] names
    a CDL device; its extracted twin is the one device of the same model whose terminals sit on the CDL
    device's port nets where the CDL's do (source and drain, or a resistor's two ends, either way round;
    well and substrate ports tied as a testbench ties them) and on internal nets where the CDL's are
    internal. The terminal lands on the recipe's net, which must be a port. Returns (cell, path of the
    faulty netlist in a temporary file; the caller removes it). Bad input: SystemExit with one line."""
    rec = read_recipe(recipe)
    cell = rec["cell"]
    cpins, cdevs = read_cdl(cell)
    src = path or extracted_path(cell)
    if not os.path.isfile(src):
        raise SystemExit("no extracted netlist %s (run make extract, or set PCG_EXTRACT_DIR)" % src)
    lines = logical_lines(open(src).read())
    head = [l for l in lines if l.lower().startswith(".subckt")]
    if len(head) != 1:
        raise SystemExit("%s: %d .subckt lines, want 1" % (src, len(head)))
    eports = head[0].split()[2:]
    tie = lambda n: EXTRACT_TIES.get(n, n) if n not in cpins else n
    ext = [(i, device_of(l)) for i, l in enumerate(lines)]
    ext = [(i, d) for i, d in ext if d]
    for rw in rec.get("rewire", []):
        cd = [d for d in cdevs if d["name"] == rw["device"]]
        if len(cd) != 1:
            raise SystemExit("%s: device %s found %d times in cdl/%s.cdl" % (recipe, rw["device"], len(cd), cell))
        cd = cd[0]
        t = int(rw["terminal"]) - 1
        if not 0 <= t < len(cd["nets"]):
            raise SystemExit("%s: %s has no terminal %d" % (recipe, cd["name"], t + 1))
        if rw["net"] not in cpins or rw["net"] not in [tie(p) for p in eports]:
            raise SystemExit("%s: net %s is not a port of %s: an internal net cannot be named in the extracted "
                             "netlist" % (recipe, rw["net"], cell))
        # the terminal orders a device may be drawn in: MOS drain/source and resistor ends swap
        orders = [list(range(len(cd["nets"])))]
        if cd["model"].startswith("sg13_"):
            orders.append([2, 1, 0, 3])
        elif cd["model"] in ("rhigh", "rppd", "rsil"):
            orders.append([1, 0, 2])
        hits = []
        for i, (name, nets, model, _) in ext:
            if model != cd["model"] or len(nets) != len(cd["nets"]):
                continue
            for o in orders:
                if all((tie(nets[o[j]]) == cn) if cn in cpins else (tie(nets[o[j]]) not in cpins)
                       for j, cn in enumerate(cd["nets"])):
                    hits.append((i, o))
                    break
        if len(hits) != 1:
            raise SystemExit("%s: %s (%s on %s) matches %d devices of the extracted %s, want exactly 1" % (
                recipe, cd["name"], cd["model"], " ".join(cd["nets"]), len(hits), src))
        i, o = hits[0]
        tok = lines[i].split()
        pos = [k for k, x in enumerate(tok) if k and "=" not in x][:-1]  # the terminal tokens
        tok[pos[o[t]]] = rw["net"] if rw["net"] in eports else \
            [p for p in eports if tie(p) == rw["net"]][0]
        lines[i] = " ".join(tok)
    fd, out = tempfile.mkstemp(prefix="fault_%s_" % cell, suffix=".spice")
    with os.fdopen(fd, "w") as f:
        f.write("\n".join(lines) + "\n")
    return cell, out


def cdl_subckt_text(cell, over=None, path=None):
    """ngspice .subckt for a CDL cell: `MN1 ...` becomes `XMN1 ...` (the kit's devices, rhigh and
    cap_cmim too, are subcircuits). `over` = {device name: {"w": um, "l": um}} replaces sizes for sweep
    points; path reads another CDL file of the same cell (a planted fault)."""
    pins, devs = read_cdl(cell, path)
    out = [".subckt %s %s" % (cell, " ".join(pins))]
    for d in devs:
        par, nets = dict(d["par"]), d["nets"]
        for k, v in (over or {}).get(d["name"], {}).items():
            if k == "nets":  # sweep-only topology variant (e.g. the paper's source-biased clamp)
                nets = v
            else:
                par[k] = um(v)
        if d["model"] == "cap_cmim":  # the kit's cap_cmim subcircuit has no m parameter
            par.pop("m", None)
        out.append("X%s %s %s %s" % (d["name"], " ".join(nets), d["model"],
                                     " ".join("%s=%s" % kv for kv in par.items())))
    out.append(".ends")
    return "\n".join(out)


def sizes(cell):
    """{device: (w_um, l_um)} as written in the CDL."""
    return {d["name"]: (parse_um(d["par"]["w"]), parse_um(d["par"]["l"])) for d in read_cdl(cell)[1]
            if d["model"].startswith("sg13_")}


def instance(cell, name, nets, netlist="cdl"):
    """Instance line, pins matched by name so no pin order is ever assumed (an extracted netlist
    orders its ports its own way; its well / substrate ports VNW / VSUB, where flow/extract made them,
    go where a testbench ties them: VDD / VSS)."""
    if netlist == "extracted":
        head = [l for l in extracted_text(cell).splitlines() if l.lower().startswith(".subckt")][0]
        pins = head.split()[2:]
    else:
        pins = read_cdl(cell)[0]
    tied = lambda p: nets[p] if p in nets or p not in EXTRACT_TIES else nets[EXTRACT_TIES[p]]
    return "%s %s %s" % (name, " ".join(tied(p) for p in pins), cell)


# ---------------------------------------------------------------- running ngspice
def run_deck(text, keep=None, timeout=6 * 3600):
    """Run one deck in its own directory (with the kit's .spiceinit). Returns (dir, log).
    `timeout` is a hang guard only, no verdict may depend on it: a deck's work is bounded by its own
    .tran (stop time and maximum step). It was 900 s, and under CI's load (load average ~27 on 8
    cores) one 15 us run of the extracted pcg_q4_hv took 869 s in one run and over 900 s in the next,
    which then failed on the clock, not on the circuit."""
    d = keep or tempfile.mkdtemp(prefix="pcg_")
    os.makedirs(d, exist_ok=True)
    # the kit's .spiceinit, one thread: ngspice's OpenMP threads oversubscribe the cores when 8
    # decks run at once (measured 20x slower)
    spiceinit.write(d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(text)
    env = pdk.env(OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^Error|fatal", log, re.M | re.I):
        raise RuntimeError("ngspice failed in %s:\n%s" % (d, log[-2000:]))
    return d, log


def read_wrdata(path):
    """wrdata file -> (t, [columns]); wrdata writes (scale, value) pairs per vector."""
    t, cols = [], None
    with open(path) as f:
        for line in f:
            v = line.split()
            if not v:
                continue
            t.append(float(v[0]))
            vals = [float(x) for x in v[1::2]]
            if cols is None:
                cols = [[] for _ in vals]
            for c, x in zip(cols, vals):
                c.append(x)
    return t, cols


def template(name, **kw):
    with open(os.path.join(HERE, name)) as f:
        return string.Template(f.read()).substitute(**kw)


def parallel(jobs, fn, label, workers=None):
    """Run fn(job) for every job on all cores, one progress line per finished point."""
    workers = workers or os.cpu_count() or 8
    res, t0 = [None] * len(jobs), time.time()
    with ThreadPoolExecutor(workers) as ex:
        fut = {ex.submit(fn, j): i for i, j in enumerate(jobs)}
        for n, f in enumerate(as_completed(fut), 1):
            i = fut[f]
            try:
                res[i] = f.result()
                msg = res[i].get("summary", "") if isinstance(res[i], dict) else ""
            except Exception as e:  # a failed point is recorded, not fatal for a sweep
                res[i] = {"error": str(e).splitlines()[0]}
                msg = "ERROR " + res[i]["error"]
            print("[%s %d/%d %5.0fs] %s %s" % (label, n, len(jobs), time.time() - t0,
                                               jobs[i].get("id", i), msg), flush=True)
    return res


# ---------------------------------------------------------------- ring bench
DEFAULT = {
    "corner": "typ", "clamp": "gs",
    "L": [LIND] * 4, "Ce": [CE] * 4, "Re": RE,
    "drv": None, "clamp_over": None,  # size overrides {dev: {w,l}}; None = the CDL as written
    "dp": 0.0, "dn": 0.0,             # ref clamp: VREFP = VDD - dp, VREFN = VSS + dn
    "tstop": 12e-6, "tstep": 0.5e-9, "fault": None,
    "ic": "one",  # "one": PC0 = VDD, all else 0 (uic); "quad": the phases in quadrature; "dc": see ring_deck
    "netlist": "cdl",  # or "extracted": the cells as Magic extracts them (flow/extract)
    "drv_cell": "pcg_drv",  # or "pcg_drv_hv"
    "ramp": None,  # seconds: VDD ramps 0 -> VDD (no .ic, no uic); the references follow it
    "aid": None,   # start-up aid: None, or a dict (see startup_lines)
}


def ring_deck(pt):
    """Four pcg_drv, four ideal L, Re || Ce per phase, one clamp per phase.
    Stage k: pcg_drv IN = PC(k+1), OUT = D(k); L(k) from D(k) to PC(k). An inverter plus the
    LC low-pass at resonance shifts by -270 deg = +90 deg, so PC(k+1) leads PC(k): read forward,
    PC0 -> PC1 -> PC2 -> PC3 each lags the previous by 90 deg (checked by every run).
    The drivers take VDD from source VDD, the clamps from VDDC (same voltage): the two are
    summed for the efficiency and kept apart for the loss breakdown."""
    p = dict(DEFAULT, **pt)
    model, vdd, temp = ALL_CORNERS[p["corner"]]
    cl = "pcg_clamp_" + p["clamp"]
    dc = p["drv_cell"]
    lines, save = [], ["v(pc%d)" % k for k in range(4)] + ["i(VDD)", "i(VDDC)", "i(VREFP)", "i(VREFN)"]
    line_of = {k: "pc%d" % k for k in range(4)}
    if p["fault"] == "swap":  # planted: inductors of stages 1 and 2 land on each other's line
        line_of[1], line_of[2] = "pc2", "pc1"
    for k in range(4):
        lines.append(instance(dc, "XDRV%d" % k,
                              {"IN": "pc%d" % ((k + 1) % 4), "OUT": "d%d" % k, "VDD": "vdd", "VSS": "0"}, p["netlist"]))
        if not (p["fault"] == "noL" and k == 2):  # planted: one inductor removed
            lines.append("L%d d%d %s %.6g" % (k, k, line_of[k], p["L"][k]))
            save += ["i(L%d)" % k, "v(d%d)" % k]
        lines.append("RE%d pc%d 0 %.6g" % (k, k, p["Re"]))
        lines.append("CE%d pc%d 0 %.6g" % (k, k, p["Ce"][k]))
        nets = {"PH": "pc%d" % k, "VDD": "vddc", "VSS": "0", "VREFP": "vrefp", "VREFN": "vrefn"}
        lines.append(instance(cl, "XCL%d" % k, nets, p["netlist"]))
    subs = "\n".join([subckt_text(dc, p["drv"], p["netlist"]), subckt_text(cl, p["clamp_over"], p["netlist"])])
    supply = ["VDD vdd 0 %g" % vdd, "VDDC vddc 0 %g" % vdd,
              "* references of pcg_clamp_ref (unused by pcg_clamp_gs; no load on them then)",
              "VREFP vrefp 0 %g" % (vdd - p["dp"]), "VREFN vrefn 0 %g" % p["dn"]]
    if p["ramp"]:
        # the supply ramps from 0; the references follow it in proportion (as a divider would)
        pwl = "pwl(0 0 %g %g)" % (p["ramp"], vdd)
        supply = ["VDD vdd 0 " + pwl, "VDDC vddc 0 " + pwl,
                  "* references of pcg_clamp_ref: ideal dividers of the ramping supply",
                  "EREFP vrefp 0 vdd 0 %g" % ((vdd - p["dp"]) / vdd), "EREFN vrefn 0 vdd 0 %g" % (p["dn"] / vdd)]
        save[6:8] = ["i(VDD)", "i(VDD)"]  # no reference sources to read
    if p["aid"]:
        aid_text, aid_sub = startup_lines(p["aid"], vdd, p["ramp"])
        lines += aid_text
        subs += "\n" + aid_sub
    if p["fault"] == "probes":  # planted: the bench reads PC1 and PC2 from each other's line
        save[1], save[2] = save[2], save[1]
    ic, uic = ".ic v(pc0)=%g" % vdd, "uic"
    if p["ramp"]:
        ic, uic = "* no initial condition: the supply ramp starts the ring", ""
    elif p["ic"] == "quad":  # phases and driver outputs already on their quarter-period pattern
        ic += " v(pc1)=%g v(pc3)=%g v(d0)=%g v(d1)=%g v(d3)=%g" % ((vdd / 2,) * 2 + (vdd / 2, vdd) + (vdd / 2,))
    elif p["ic"] == "dc":  # a power-up-like start: the DC point (all at the inverter threshold), then
        ic, uic = "IKICK 0 pc0 pulse(0 1u 10n 1n 1n 10n 1)", ""  # a 1 uA, 10 ns push on PC0
    return template("ring.sp.tmpl", libs=libs(model, [subs]), temp=temp, supply="\n".join(supply),
                    subckts=subs, ring="\n".join(lines), save=" ".join(save), ic=ic, uic=uic,
                    tstep=p["tstep"], tstop=p["tstop"]), p, vdd


def startup_lines(aid, vdd, ramp):
    """Start-up aid of a ring bench: (instance lines, subcircuit text).
    aid["kind"] == "ideal": the scheme with ideal control signals (behavioural sources), to test
    the idea apart from the circuit that makes them: HOLD (an nMOS from PC0 to VSS) on while
    t < t_rel, then KICK (a pMOS from PC0 to VDD) on for tau seconds.
    aid["kind"] == "cell": the start-up cell pcg_start from its CDL (or extracted), PH = PC0."""
    if aid["kind"] == "ideal":
        t1, t2 = aid["t_rel"], aid["t_rel"] + aid["tau"]
        return ["BHOLD hold 0 V = time < %g ? v(vdd) : 0" % t1,
                "BKICKB kickb 0 V = (time >= %g && time < %g) ? 0 : v(vdd)" % (t1, t2),
                "XHOLD pc0 hold 0 0 sg13_lv_nmos w=%s l=0.13u" % um(aid.get("wh", 2.0)),
                "XKICK pc0 kickb vdd vdd sg13_lv_pmos w=%s l=0.13u" % um(aid.get("wk", 4.0))], ""
    if aid["kind"] == "cell":
        net = aid.get("netlist", "cdl")
        over = aid.get("over")
        return [instance("pcg_start", "XSTART", {"PH": "pc0", "VDD": "vdd", "VSS": "0"}, net)], \
            subckt_text("pcg_start", over, net)
    raise SystemExit("unknown start-up aid %r" % aid)


def crossings(t, v, lvl, rising):
    """Linear-interpolated times where v crosses lvl (rising or falling)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - lvl, v[i] - lvl
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def integrate(t, y, t0, t1):
    s = 0.0
    for i in range(1, len(t)):
        if t[i - 1] >= t0 and t[i] <= t1:
            s += 0.5 * (y[i] + y[i - 1]) * (t[i] - t[i - 1])
    return s


def measure(t, ph, isup, vsup, vdd, re_, nper=10):
    """Metrics of one ring run. ph = 4 phase waveforms, isup/vsup = DC source currents (ngspice
    sign: positive into the + terminal) and voltages. Window = the last nper whole periods."""
    m = {"osc": False}
    mid = vdd / 2
    rise = [crossings(t, v, mid, True) for v in ph]
    if min(len(r) for r in rise) < nper + 3:
        return m
    r0 = rise[0]
    tw1 = r0[-1]
    tw0 = r0[-1 - nper]
    per = (tw1 - tw0) / nper
    m["f"] = 1 / per
    # swing in the window, and amplitude check (a latched or dying ring is not oscillating)
    i0, i1 = bisect.bisect_left(t, tw0), bisect.bisect_right(t, tw1)
    lo = [min(v[i0:i1]) for v in ph]
    hi = [max(v[i0:i1]) for v in ph]
    m["vmin"], m["vmax"] = min(lo), max(hi)
    m["osc"] = min(h - l for h, l in zip(hi, lo)) > 0.5 * vdd
    # phase order: the first rising edge of PC(k+1) after each rising edge of PC(k)
    lags = []
    for k in range(4):
        for tr in (x for x in rise[k] if tw0 <= x <= tw1 - per):
            nxt = [x for x in rise[(k + 1) % 4] if x > tr]
            if nxt:
                lags.append((nxt[0] - tr) / per * 360)
    m["lag_min"], m["lag_max"] = min(lags), max(lags)
    m["order_ok"] = m["osc"] and all(45 < x < 135 for x in lags)
    # phase error: every VDD/2 crossing (rising and falling) against the quarter-period grid
    # t0 + n*T/4; PC(k) rises at n = k (mod 4) and falls at n = k + 2 (mod 4).
    pts = []
    for k in range(4):
        pts += [(x, k) for x in rise[k] if tw0 <= x <= tw1]
        pts += [(x, k + 2) for x in crossings(t, ph[k], mid, False) if tw0 <= x <= tw1]
    q = per / 4
    # offset of the grid: circular mean of (x - n q) modulo T, then least-squares nudge
    ang = [2 * math.pi * ((x - n * q) % per) / per for x, n in pts]
    t0 = math.atan2(sum(map(math.sin, ang)), sum(map(math.cos, ang))) * per / (2 * math.pi)
    err = [((x - n * q - t0 + per / 2) % per) - per / 2 for x, n in pts]
    t0 += sum(err) / len(err)
    err = [((x - n * q - t0 + per / 2) % per) - per / 2 for x, n in pts]
    m["phase_err"] = max(abs(e) for e in err) / per * 360
    # efficiency (paper line 70): energy dissipated in the loads Re / energy from the DC supplies
    e_load = sum(integrate(t, [x * x / re_ for x in v], tw0, tw1) for v in ph)
    e_src = [integrate(t, [-vs * i for i in cur], tw0, tw1) for cur, vs in zip(isup, vsup)]
    m["e_load"], m["e_vdd"] = e_load / nper, e_src[0] / nper
    m["eff"] = e_load / sum(e_src) if sum(e_src) > 0 else float("nan")
    # conservative: energy pushed back into a reference source is counted as lost, not recovered
    m["eff_cons"] = e_load / (e_src[0] + sum(max(e, 0) for e in e_src[1:])) if e_src[0] > 0 else float("nan")
    m["p_load"] = e_load / (tw1 - tw0)
    m["window"] = (tw0, tw1)
    m["p_sup"] = sum(e_src) / (tw1 - tw0)
    # start-up: first time after which every cycle of every phase spans >= 90 % of its final swing
    ts = 0.0
    for k, v in enumerate(ph):
        need = 0.9 * (hi[k] - lo[k])
        cr = [0.0] + rise[k]
        for a, b in zip(cr, cr[1:]):
            seg = v[bisect.bisect_left(t, a):bisect.bisect_right(t, b)]
            if seg and max(seg) - min(seg) < need:
                ts = max(ts, b)
    m["t_start"] = ts
    return m


def run_ring(pt, keep=None):
    """Simulate one ring point and return its metrics (and the waveforms when keep is set)."""
    deck, p, vdd = ring_deck(pt)
    t0 = time.time()
    d, _ = run_deck(deck, keep)
    t, cols = read_wrdata(os.path.join(d, "ring.dat"))
    ph, isup, rest = cols[:4], cols[4:8], cols[8:]
    vsup = [vdd, vdd, vdd - p["dp"], p["dn"]]
    if p["clamp"] == "gs" or p["ramp"]:  # no reference sources in that bench's energy
        isup, vsup = isup[:2], vsup[:2]
    # VDD and VDDC are one supply for the efficiency (the clamps give charge back to it)
    m = measure(t, ph, [[a + b for a, b in zip(isup[0], isup[1])]] + isup[2:], vsup[1:], vdd, p["Re"])
    if m["osc"] and p["fault"] is None:
        # loss breakdown over the same window: driver = supply in - power into the inductors;
        # clamps = power out of the inductors into the lines - loads + what the clamp supplies give
        tw0, tw1 = m["window"]
        P_ = lambda y: integrate(t, y, tw0, tw1) / (tw1 - tw0)
        into_l = sum(P_([a * b for a, b in zip(rest[2 * k + 1], rest[2 * k])]) for k in range(4))
        out_l = sum(P_([a * b for a, b in zip(ph[k], rest[2 * k])]) for k in range(4))
        m["p_drv"] = P_([-vdd * i for i in isup[0]]) - into_l
        m["p_clamp"] = out_l - m["p_load"] + sum(P_([-v * i for i in c]) for c, v in zip(isup[1:], vsup[1:]))
        m["il_pk"] = max(max(abs(x) for x in rest[2 * k]) for k in range(4))
    m["sim_s"] = time.time() - t0
    m["vdd"] = vdd
    # the whole run, start-up included (the window above is the steady state)
    m["vmin_all"], m["vmax_all"] = min(min(v) for v in ph), max(max(v) for v in ph)
    if keep:
        m["wave"] = (t, ph)
    else:
        shutil.rmtree(d, ignore_errors=True)
    m["summary"] = fmt(m)
    return m


def fmt(m):
    if not m.get("osc"):
        return "no oscillation (%.0fs)" % m.get("sim_s", 0)
    return ("f=%.3fMHz eff=%.1f%% swing=%.2f..%.2fV perr=%.1fdeg order=%s start=%.2fus (%.0fs)"
            % (m["f"] / 1e6, 100 * m["eff"], m["vmin"], m["vmax"], m["phase_err"],
               "ok" if m["order_ok"] else "WRONG", m["t_start"] * 1e6, m["sim_s"]))


# ---------------------------------------------------------------- DC benches
def drv_op(corner="typ", drv=None, re_=RE, cell="pcg_drv"):
    """Operating point of a driver (pcg_drv, pcg_drv_hv) at the ring's DC point: IN = OUT (the
    inductor is a DC short and the previous stage sits at the same point), loaded by Re. Returns
    the devices' gm, gds, cgg and the point."""
    model, vdd, temp = ALL_CORNERS[corner]
    pins, devs = read_cdl(cell)
    names = {d["name"]: d["model"] for d in devs}
    prt = " ".join("@n.xd.x%s.n%s[%s]" % (n.lower(), m, q) for n, m in names.items()
                   for q in ("gm", "gds", "cgg", "cdd", "ids", "vth"))
    sub = subckt_text(cell, drv)
    deck = template("drv_op.sp.tmpl", libs=libs(model, [sub]), temp=temp, vdd=vdd, re=re_,
                    subckt=sub,
                    inst=instance(cell, "XD", {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}),
                    prt=prt)
    d, log = run_deck(deck)
    shutil.rmtree(d, ignore_errors=True)
    val = {}
    for name, v in re.findall(r"^(\S+) = (\S+)$", log, re.M):
        val[name] = float(v)
    op = {"vm": val["v(out)"], "vdd": vdd, "corner": corner}
    for n, m in names.items():
        for q in ("gm", "gds", "cgg", "cdd", "ids", "vth"):
            op["%s_%s" % (n, q)] = val["@n.xd.x%s.n%s[%s]" % (n.lower(), m, q)]
    op["gm"] = sum(op[n + "_gm"] for n in names)
    op["gds"] = sum(op[n + "_gds"] for n in names)
    op["rds"] = 1 / op["gds"]
    op["cgg"] = sum(op[n + "_cgg"] for n in names)
    return op


def clamp_iv(clamp, corner="typ", over=None, dp=0.0, dn=0.0, step=0.01):
    """Clamp current versus PH voltage from -0.5 V to VDD + 0.5 V: (v, i_ph, i_vdd, vdd)."""
    model, vdd, temp = ALL_CORNERS[corner]
    cell = "pcg_clamp_" + clamp
    sub = subckt_text(cell, over)
    deck = template("clamp_iv.sp.tmpl", libs=libs(model, [sub]), temp=temp, vdd=vdd, vrefp=vdd - dp, vrefn=dn,
                    subckt=sub, step=step, vhi=vdd + 0.5,
                    inst=instance(cell, "XC", {"PH": "ph", "VDD": "vdd", "VSS": "0",
                                               "VREFP": "vrefp", "VREFN": "vrefn"}))
    d, _ = run_deck(deck)
    v, cols = read_wrdata(os.path.join(d, "iv.dat"))
    shutil.rmtree(d, ignore_errors=True)
    # -i(VPH): current pushed into PH (positive = the clamp sinks it);
    # -i(VDD): current the clamp draws from its VDD pin (shoot-through when PH is inside the rails)
    return v, [-i for i in cols[0]], [-i for i in cols[1]], vdd


# ---------------------------------------------------------------- clamp DC limits
# The clamps must carry the ring's peak inductor current (I_PK, above every peak measured for the
# chosen sizing; the ring checks that too) within V_OV beyond each rail (gs: the MOS-clamp class of
# overshoot, the paper saw 0.8 V at 1.8 V, line 97; ref: the reason that variant exists), and,
# with PH inside the rails (0.1 V from each), draw less than the load itself draws at mid-swing,
# VDD/(2 Re): more than that and the clamp is a second load, not a clamp.
I_PK = 35e-6
V_OV = {"gs": 0.5, "ref": 0.3}


def clamp_dc(clamp, corner="typ", over=None, dp=0.0, dn=0.0):
    """Measured DC figures of one clamp and its limits: list of (name, value, limit, ok)."""
    v, i, ivdd, vdd = clamp_iv(clamp, corner, over, dp, dn)
    at = lambda x: i[min(range(len(v)), key=lambda k: abs(v[k] - x))]
    ins = [k for k in range(len(v)) if 0.1 - 1e-9 <= v[k] <= vdd - 0.1 + 1e-9]
    leak = max(max(abs(i[k]), abs(ivdd[k])) for k in ins)
    hi, lo = at(vdd + V_OV[clamp]), at(-V_OV[clamp])
    lim = vdd / (2 * RE)
    return [("I(PH = VDD+%.1f V) sunk" % V_OV[clamp], hi, ">= %.0f uA" % (I_PK * 1e6), hi >= I_PK),
            ("I(PH = -%.1f V) sourced" % V_OV[clamp], -lo, ">= %.0f uA" % (I_PK * 1e6), -lo >= I_PK),
            ("max abs(I) inside the rails", leak, "<= VDD/(2 Re) = %.3f uA" % (lim * 1e6), leak <= lim)], (v, i, ivdd, vdd)


def eq2(L, Ce, Re, rds, gm):
    """Eq. (2) of the paper (line 56), full form with r_ds and approximate form, and the stage
    gain |phi1/phi0| evaluated from Eq. (1) (line 52) at s = j*2*pi*f0 (the loop-gain check)."""
    f_full = math.sqrt((rds + Re) / (Re * Ce * L)) / (2 * math.pi)
    f_apx = 1 / (2 * math.pi * math.sqrt(Ce * L))
    s = 2j * math.pi * f_full
    h = -Re * rds * gm / (rds + Re + (L + rds * Re * Ce) * s + Re * Ce * L * s * s)
    return f_full, f_apx, abs(h)
