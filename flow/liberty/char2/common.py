"""flow/liberty/char2: the next version of the CMOS characteriser (issue 16), run on kit cells by
kit_fidelity.py (`make kit-fidelity`, tests/checks/kit_fidelity.py). lib/liberty and pcg_lib.py still
use flow/liberty/{common,cells,char}.py until the library is regenerated with this one (it changes
every table: driver-shaped inputs, the kit's energy split, leakage with the input gate current,
reltol 1e-5; reports/unmet.csv).

Shared pieces of the CMOS-cell characterisation (flow/liberty): corners, the kit's table
indices, the simulation netlists (Magic-extracted, internal nets renamed to the CDL's names) and
the ngspice runner (many points per session, sessions in parallel).

A *point* is one transient (or one operating point) of one cell at one corner: every input is an
ideal piecewise-linear source with up to MAXEDGE edges (50 % time, 0-100 % ramp, new level), every
output a capacitor. A session is one ngspice process with a generic deck of the cell whose source
shapes are parameters: each point sets the parameters (`alterparam`), `reset`s, runs and prints
its measurements (`M <point> <k> <value>`). Nothing is fitted or guessed in between.
"""

import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
PDK_ROOT = pdk.PDK_ROOT
KIT = pdk.KIT
KIT_LIB_DIR = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lib")
KIT_SPICE = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# Driver-shaped inputs: every input pin is driven by a real kit inverter (DRIVER) whose own input is
# an ideal fast ramp (SRC_RAMP) and whose output carries a tuning capacitor; the capacitor (and, for
# the faster of the two directions, the source ramp) is calibrated per pin, direction and slew so
# that the 20-80 % time measured AT THE PIN is the table slew (calib.py). Delays and constraints
# are measured from the pin's own 50 % crossing. A 0 V source between driver and pin measures the
# pin's charge (pin capacitance, input power).
DRIVER = "sg13g2_inv_16"
SRC_RAMP = 0.01        # ns, full ramp of the ideal source in front of the driver
CAL_TOL = 0.003        # relative: calibrated pin slew within 0.3 % of the table slew

# Simulator options of every transient that reports a delay or an energy. reltol 1e-5 (ngspice
# default 1e-3); tighter abstol/vntol/chgtol (1e-15/1e-8/1e-18) stop the driver's 10 ps source edge
# with "timestep too small" at some capacitors. Converged: halving reltol
# and every step limit moves no figure by 1 % or more (tests/checks/kit_fidelity.py checks it).
# TMAX_SCALE scales every point's step limit (1 in production; the convergence check halves it).
SIM_OPTS = {"reltol": 1e-5}
TMAX_SCALE = 1.0


def options_line():
    return ".option " + " ".join(f"{k}={v:g}" for k, v in sorted(SIM_OPTS.items()))

sys.path.insert(0, os.path.join(ROOT, "flow", "extract"))
import extract as _ex  # noqa: E402  (parse_subckt, devices_of, si: read-only use)
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)

CELLS = ["if_sync", "if_sense", "cmos_icg", "cmos_clkmux2"]

# name: (model section, VDD, temperature, kit file stem)
CORNERS = {
    "typ": ("mos_tt", 1.20, 25, "typ_1p20V_25C"),
    "slow": ("mos_ss", 1.08, 125, "slow_1p08V_125C"),
    "fast": ("mos_ff", 1.32, -40, "fast_1p32V_m40C"),
}
LIBNAME = "etchphase_cmos"

# The kit's indices (sg13g2_stdcell_typ_1p20V_25C.lib, TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4;
# the same in the slow and fast files). ns and pF.
SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOAD = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CSLEW = [0.0186, 0.51636, 1.263, 2.5074]
CONSTRAINT_LOAD = 0.0234      # pF on every output during setup/hold runs
CAP_SLEW = 0.0966             # ns, the input edge of the pin-capacitance figure

# Slew thresholds 20/80 % as the kit's Liberty: an ideal ramp of full length R has a 20-80 % time
# of 0.6 R.
SLEW_FRAC = 0.6
MAXEDGE = 4

# Bisection of a setup/hold value ends when the bracket is this narrow (ns).
BISECT_TOL = 0.003


def ramp(slew_ns):
    return slew_ns / SLEW_FRAC


def settle(load_pf, corner):
    """Time (ns) after an input ramp ends within which every output of these cells has settled
    to within 1 % of its rail (checked on every point: a point whose output has not settled at
    the end of its window is an error)."""
    k = {"typ": 1.0, "fast": 0.8, "slow": 1.8}[corner]
    return 0.8 + k * 50.0 * load_pf


# ---------------------------------------------------------------------------------------------
# netlists

def _match(ext, cdl, fixed):
    """Bijection of extracted devices/nets onto the CDL's (ports fixed by name, source/drain may
    swap) -> {extracted net: CDL net} or None."""
    key = lambda d: (d["model"], d["w"], d["l"])
    if sorted(map(key, ext)) != sorted(map(key, cdl)):
        return None
    e2c = {n: n for n in fixed}
    c2e = {n: n for n in fixed}
    used = [False] * len(cdl)
    order = sorted(range(len(ext)), key=lambda i: -sum(ext[i][t] in fixed for t in "dgsb"))

    def bind(pairs):
        added = []
        for en, cn in pairs:
            if en in e2c:
                if e2c[en] != cn:
                    return False, added
            elif cn in c2e or en in fixed or cn in fixed:
                return False, added
            else:
                e2c[en] = cn
                c2e[cn] = en
                added.append(en)
        return True, added

    def rec(k):
        if k == len(order):
            return True
        e = ext[order[k]]
        for j, c in enumerate(cdl):
            if used[j] or key(c) != key(e):
                continue
            for sd in ((c["d"], c["s"]), (c["s"], c["d"])):
                ok, added = bind([(e["d"], sd[0]), (e["s"], sd[1]), (e["g"], c["g"]), (e["b"], c["b"])])
                if ok:
                    used[j] = True
                    if rec(k + 1):
                        return True
                    used[j] = False
                for en in added:
                    del c2e[e2c[en]]
                    del e2c[en]
        return False

    return e2c if rec(0) else None


def sim_netlist(cell, extract_dir, out_dir):
    """Write <out_dir>/<cell>.sim.spice: Magic's C-only netlist with internal nets renamed to the
    CDL's names (found by matching devices) and pre_layout=0 on every device (the kit model's
    layout estimate off: the extracted capacitances replace it). -> (path, ports)."""
    text = open(os.path.join(extract_dir, cell + ".spice")).read()
    ports, elems = _ex.parse_subckt(text, cell)
    cports, celems = _ex.parse_subckt(open(os.path.join(ROOT, "cdl", cell + ".cdl")).read(), cell)
    if sorted(ports) != sorted(cports):
        raise RuntimeError(f"{cell}: extracted ports {ports} differ from the CDL's {cports}")
    m = _match(_ex.devices_of(elems), _ex.devices_of(celems), set(cports))
    if m is None:
        raise RuntimeError(f"{cell}: extracted devices do not match cdl/{cell}.cdl")
    taken = set(m.values())
    lines = [f"* {cell}: Magic extraction (C only), nets renamed to cdl names, elements sorted, pre_layout=0",
             f".subckt {cell} {' '.join(ports)}"]
    body = []
    for tok in elems:
        if "$" in tok:
            tok = tok[:tok.index("$")]
        kind = tok[0][0].upper()
        out = [tok[0]]
        for t in tok[1:]:
            if "=" in t or t.startswith("$"):
                out.append(t)
            elif t in m:
                out.append(m[t])
            elif kind == "X" and t.startswith("sg13_"):
                out.append(t)
            elif kind == "C" and re.fullmatch(r"[0-9.eE+-]+[a-zA-Z]*", t) and len(out) == 3:
                out.append(t)
            else:
                # a net only capacitors touch (none expected): keep it, distinct from CDL names
                out.append(t if t not in taken else "x_" + t)
        if kind == "X":
            out = [t for t in out if not t.startswith("$")] + ["pre_layout=0"]
        else:
            out = [t for t in out if not t.startswith("$")]
        body.append(out)
    # Canonical order and names: Magic writes the same elements in a different order from run to
    # run, and ngspice's results then differ in the last digits (matrix order). Sorted, the same
    # layout gives the same netlist bytes and the same numbers.
    devs = sorted(" ".join(t[1:]) for t in body if t[0][0].upper() == "X")
    caps = sorted(" ".join(sorted(t[1:3]) + t[3:]) for t in body if t[0][0].upper() == "C")
    other = [t for t in body if t[0][0].upper() not in "XC"]
    if other:
        raise RuntimeError(f"{cell}: unexpected elements in the extraction: {other[:3]}")
    lines += [f"X{k} {d}" for k, d in enumerate(devs)] + [f"C{k} {c}" for k, c in enumerate(caps)]
    lines.append(".ends")
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, cell + ".sim.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, ports


def _fail(msg):
    """One line on stderr, exit 2 (bad or missing input)."""
    print(msg, file=sys.stderr)
    raise SystemExit(2)


def fresh_cells(cell_dir, extract_dir=None):
    """Draw the four cells with etchphase into cell_dir and (given extract_dir) extract them with
    Magic, checked against cdl/, into extract_dir. Never reuses anything: both folders are
    removed first (the caller owns them) and made anew, and every expected file must exist
    afterwards. -> (cell_dir, extract_dir)."""
    etch = os.path.join(ROOT, "target", "release", "etchphase")
    if not os.path.exists(etch):
        _fail(f"flow/liberty: {etch} missing (cargo build --release --locked)")
    for d in (cell_dir, extract_dir):
        if d and os.path.exists(d):
            shutil.rmtree(d)
    os.makedirs(cell_dir)
    for c in CELLS:
        p = subprocess.run([etch, "cell", c, "--out", cell_dir], capture_output=True, text=True)
        if p.returncode != 0:
            _fail(f"flow/liberty: etchphase cell {c} failed: {p.stderr.strip().splitlines()[-1:] or p.returncode}")
    if extract_dir:
        p = subprocess.run([sys.executable, os.path.join(ROOT, "flow/extract/extract.py"), "--gds-dir", cell_dir,
                            "--cells", ",".join(CELLS), "--out", extract_dir, "--check"],
                           capture_output=True, text=True)
        if p.returncode != 0:
            last = (p.stdout + p.stderr).strip().splitlines()[-1:] or [f"exit {p.returncode}"]
            _fail(f"flow/liberty: extraction of {','.join(CELLS)} into {extract_dir} failed: {last[0]}")
    return cells_in(cell_dir, extract_dir)


def cells_in(cell_dir, extract_dir=None):
    """Explicit folders made earlier by the same run (a test draws once and hands them to every
    check): every cell's GDS and LEF, and its extraction, must be there; missing data is an error,
    nothing is drawn in its place. -> (cell_dir, extract_dir)."""
    need = [os.path.join(cell_dir, c + e) for c in CELLS for e in (".gds", ".lef")]
    if extract_dir:
        need += [os.path.join(extract_dir, c + ".spice") for c in CELLS]
    for f in need:
        if not os.path.isfile(f):
            _fail(f"flow/liberty: {f} missing (draw and extract into a fresh folder first)")
    return cell_dir, extract_dir


# ---------------------------------------------------------------------------------------------
# points and decks

def wave_params(pin, v0, edges):
    """Parameters of pin's PWL: v0, then up to MAXEDGE (t50, ramp, level) in ns; unused edges sit
    after the end of any run (1 us)."""
    if len(edges) > MAXEDGE:
        raise ValueError(f"{pin}: more than {MAXEDGE} edges")
    p = {f"{pin}_v0": v0}
    last, lv = 0.0, v0
    for k in range(MAXEDGE):
        if k < len(edges):
            t, r, lv = edges[k]
            if t - r / 2 < last - 1e-9:
                raise ValueError(f"{pin}: edge {k + 1} at {t} ns overlaps the previous one")
            last = t + r / 2
        else:
            t, r = 1000.0 + k, 0.01
        p[f"{pin}_t{k + 1}"] = t * 1e-9
        p[f"{pin}_r{k + 1}"] = r * 1e-9
        p[f"{pin}_v{k + 1}"] = lv
    return p


def pwl_text(pin):
    pts = [f"0 {{{pin}_v0}}"]
    for k in range(1, MAXEDGE + 1):
        prev = f"{pin}_v{k - 1}"
        pts.append(f"{{{pin}_t{k}-{pin}_r{k}/2}} {{{prev}}}")
        pts.append(f"{{{pin}_t{k}+{pin}_r{k}/2}} {{{pin}_v{k}}}")
    return "PWL(" + " ".join(pts) + ")"


def deck(cell, ports, inputs, outputs, nodesets, corner, netlist, first, with_ic):
    """One ngspice circuit: the cell, a driver per input (ideal PWL source -> kit inverter DRIVER
    with its tuning capacitor cx_<pin> -> 0 V ammeter VM<pin> -> pin), a capacitor per output.
    netlist None: the cell is one of the kit's (from KIT_SPICE, which is always included for the
    drivers). The cell's supplies VVDD / VVSS, the drivers' VDVDD: energies of the cell only. with_ic:
    the latch nodes get `.ic` values (parameters): ngspice holds them during the operating point
    that starts each transient and releases them at t = 0 (a .nodeset is only a first guess, and
    ngspice's gmin stepping forgets it)."""
    section, vdd, temp, _ = CORNERS[corner]
    L = [f"* etchphase flow/liberty: {cell} at {corner} ({section}, {vdd} V, {temp} C)",
         f".lib cornerMOSlv.lib {section}",
         f".include {KIT_SPICE}"] + ([f".include {netlist}"] if netlist else []) + [
         f".temp {temp}",
         options_line()]
    params = {"vdd": vdd}
    params.update(first)
    L.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in sorted(params.items())))
    if with_ic:
        for n in nodesets:
            L.append(f".ic v(x1.{n})={{ns_{n}}}" if n not in ports else f".ic v({n})={{ns_{n}}}")
    L.append("VVDD VDD 0 {vdd}")
    L.append("VVSS VSS 0 0")
    L.append("VDVDD DVDD 0 {vdd}")
    for p in inputs:
        L.append(f"V{p} {p}_s 0 {pwl_text(p)}")
        L.append(f"XD{p} {p}_d {p}_s DVDD 0 {DRIVER}")
        L.append(f"CX{p} {p}_d 0 {{cx_{p}}}")
        L.append(f"VM{p} {p}_d {p} 0")
    L.append("X1 " + " ".join(ports) + f" {cell}")
    for o in outputs:
        L.append(f"C{o} {o} 0 {{cl_{o}}}")
    L.append(".end")
    return "\n".join(L) + "\n"


def point_commands(pt):
    """ngspice commands of one point; its measurements are printed as `M <id> <k> <value>`,
    then `DONE <id>`."""
    # the deck is lower-cased by ngspice's parser; commands in pipe mode are not
    L = [f"alterparam {k.lower()}={v:.9g}" for k, v in sorted(pt["params"].items())]
    L.append("reset")
    # every point states its reltol (the calibration's are looser: they only place the driver)
    L.append(f"option reltol={pt.get('reltol', SIM_OPTS['reltol']):g}")
    tstop = pt["tstop"] + 0.05     # every measurement window ends by pt["tstop"]
    tmax = pt.get("tmax", 0.1) * TMAX_SCALE
    L.append(f"tran {min(10e-12, tmax * 1e-9):.4g} {tstop * 1e-9:.6g} 0 {tmax * 1e-9:.4g}")
    # measurements named "settle..." first: others may use their result ($&m<k>)
    order = sorted(range(len(pt["meas"])), key=lambda i: not pt["meas"][i][0].startswith("settle"))
    for i in order:
        name, m = pt["meas"][i]
        L.append(f"meas tran m{i} {m}")
        L.append(f'echo "M {pt["id"]} {i} $&m{i}"')
    L.append("destroy all")
    L.append(f'echo "DONE {pt["id"]}"')
    return L


def prepare_work(work):
    os.makedirs(work, exist_ok=True)
    # nomoremode: a long error text (e.g. "timestep too small") must not page and read the
    # next commands from the pipe as answers
    spiceinit.write(work, extra="set nomoremode\n")


POINT_TIMEOUT = 1800    # s of silence from an ngspice session before the run stops with its point


class Spice:
    """A persistent ngspice (pipe mode) with one circuit loaded; runs points one at a time."""

    def __init__(self, work, deck_path):
        env = pdk.env()
        self.deck = deck_path
        self.p = subprocess.Popen(["ngspice", "-p", deck_path], cwd=work, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        self.tail = []

    def run(self, pt):
        self.p.stdin.write("\n".join(point_commands(pt)) + "\n")
        self.p.stdin.flush()
        res = {}
        done = f"DONE {pt['id']}"
        # a session that stays silent for POINT_TIMEOUT is killed: the run stops naming the point
        dog = threading.Timer(POINT_TIMEOUT, self.p.kill)
        dog.daemon = True
        dog.start()
        try:
            return self._read(pt, res, done)
        finally:
            dog.cancel()

    def _read(self, pt, res, done):
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ({self.deck}) ended during {pt['id']}:\n" + "".join(self.tail[-30:]))
            self.tail = (self.tail + [line])[-60:]
            if line.startswith("M "):
                w = line.split()
                try:
                    v = float(w[3]) if len(w) > 3 else None
                except ValueError:
                    v = None
                res[int(w[2])] = v
            elif line.strip() == done:
                return [res.get(i) for i in range(len(pt["meas"]))]

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait(timeout=10)
        except Exception:
            self.p.kill()


# ngspice sessions per circuit: a point's results may depend on the points its session ran before
# it, so the dealing of points to sessions is fixed (SLOTS), whatever the number of threads
# (--jobs): the same tables on 2 cores as on 8.
SLOTS = 8


class Runner:
    """Runs batches of points on `jobs` threads in persistent ngspice processes, one process per
    (circuit, slot): each batch's points of a circuit (cell, corner, with/without .ic) are sorted
    by id and dealt round-robin to that circuit's SLOTS sessions, and a session runs its points in
    order. The assignment of points to processes is the same on every run (results do not depend
    on thread timing), and no ngspice starts per point."""

    def __init__(self, work, cellinfo, jobs):
        self.work = os.path.abspath(work)     # ngspice runs in work: deck paths must not be relative
        self.info = cellinfo      # cell -> dict(ports, inputs, outputs, nodesets, netlist)
        self.jobs = jobs
        self.slots = SLOTS
        self.points = 0
        self.cpu = 0.0
        self.stats = {}           # point tag -> [points, seconds]
        self.procs = {}           # (key, slot) -> Spice
        self.lock = threading.Lock()
        prepare_work(work)

    def _proc(self, key, slot, first):
        sp = self.procs.get((key, slot))
        if sp is None:
            cell, corner, with_ic = key
            inf = self.info[cell]
            path = os.path.join(self.work, f"{cell}_{corner}_{'ic' if with_ic else 'n'}.sp")
            with self.lock:
                if not os.path.exists(path):
                    with open(path, "w") as f:
                        f.write(deck(cell, inf["ports"], inf["inputs"], inf["outputs"], inf["nodesets"], corner,
                                     inf["netlist"], first["params"], with_ic))
            sp = Spice(self.work, path)
            self.procs[(key, slot)] = sp
        return sp

    def _list(self, job):
        key, slot, pts = job
        sp = self._proc(key, slot, pts[0])
        out = []
        for pt in pts:
            t = time.time()
            out.append(sp.run(pt))
            secs = time.time() - t
            with self.lock:
                self.cpu += secs
                tag = ".".join(pt["id"].split(".")[:3]).rstrip("0123456789")
                st = self.stats.setdefault(tag, [0, 0.0])
                st[0] += 1
                st[1] += secs
        return out

    def run(self, points):
        groups = {}
        for p in points:
            groups.setdefault((p["cell"], p["corner"], bool(p.get("ic"))), []).append(p)
        jobs = []
        for key in sorted(groups):
            pts = sorted(groups[key], key=lambda p: p["id"])
            for slot in range(min(self.slots, len(pts))):
                jobs.append((key, slot, pts[slot::self.slots]))
        # longest lists first, so that the batch ends evenly
        jobs.sort(key=lambda j: -sum(p.get("tstop", 0) for p in j[2]))
        res = {}
        with cf.ThreadPoolExecutor(max_workers=self.jobs) as ex:
            for job, vals in zip(jobs, ex.map(self._list, jobs)):
                for p, v in zip(job[2], vals):
                    res[p["id"]] = v
        self.points += len(points)
        return res

    @property
    def sessions(self):
        return len(self.procs)

    def close(self):
        for s in self.procs.values():
            s.close()
