#!/usr/bin/env python3
"""The example designs (examples/orfs/) through OpenROAD-flow-scripts, signed off by the kit.

  run.py [--designs adb_chain32,cmos_gate] [--work build/orfs] [--jobs N] [--report reports/orfs.md]
         [--faults tests/cases/orfs] [--no-signoff]
         [--views build/views/etchphase_sg13g2] [--faults-only]

For each design (a folder of examples/orfs/ with config.mk, <design>.v, constraint.sdc):
  1. instances per library master before synthesis (yosys elaborates the RTL, nothing mapped);
  2. ORFS's `make finish` at $FLOW_HOME with WORK_HOME=<work>/<design> (ORFS writes nothing else),
     NUM_CORES=--jobs; the elapsed time of every step from its log;
  3. OpenROAD on 6_final.odb: instances per master, `write_cdl -include_fillers` (the flow's own
     `make lvs` fails as installed: kit-notes), STA checks (check_setup, worst slack max/min);
  4. the kit's run_drc.py (all rules, --no_density) on 6_final.gds, and run_lvs.py on a copy without
     subcell texts (strict-port LVS takes "A|din[6]" port names from merged subcell labels) against
     the kit's CDL + etchphase's CDL + the written top (flow/signoff/kit.py: verdicts from the reports);
  5. verdict: route violations 0, DRC 0, LVS match, and no library cell removed by any step: for
     every master the RTL instantiates, as many instances in 6_final.odb (taps, fillers, buffers the
     flow adds are extra masters or kit cells).
--faults DIR runs each planted-fault recipe (DIR/*.toml) of the designs run after them; each must fail the
check it names (cells removed / LVS). Writes <work>/<design>/summary.json and, with --report, a
short Markdown report. Exit 0 when every design passes and every planted fault is caught.
Needs yosys, openroad, $FLOW_HOME and $PYTHON_EXE (klayout module); one-line errors, exit 2.
"""
import argparse
import collections
import concurrent.futures as cf
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402

try:
    import tomllib
except ImportError:  # python < 3.11
    tomllib = None

EXAMPLES = os.path.join(ROOT, "examples", "orfs")
DESIGNS = ("adb_chain32", "cmos_gate")
PLATFORM = "ihp-sg13g2"
VIEWS = os.path.join(ROOT, "build", "views", "etchphase_sg13g2")


class Bad(Exception):
    pass


def flow_home():
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not os.path.isfile(os.path.join(fh, "Makefile")):
        raise Bad(f"FLOW_HOME ({fh or 'unset'}) is no OpenROAD-flow-scripts flow folder")
    return fh


def platform_dir():
    return os.path.join(flow_home(), "platforms", PLATFORM)


def lib_files():
    """The Liberty files synthesis sees (typ corner): the kit's and etchphase's."""
    return [os.path.join(platform_dir(), "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
            os.path.join(ROOT, "lib", "liberty", "etchphase_cmos_typ_1p20V_25C.lib"),
            os.path.join(ROOT, "lib", "liberty", "etchphase_adiabatic_typ_1p20V_25C.lib"),
            os.path.join(ROOT, "lib", "liberty", "etchphase_pcg_typ_1p20V_25C.lib")]


def lib_cells():
    names = set()
    for f in lib_files():
        with open(f) as fh:
            names |= set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", fh.read(), re.M))
    return names


def rtl_counts(design, work):
    """Instances per library master in the elaborated RTL (yosys: hierarchy, proc, flatten; no
    synthesis, so only what the designer instantiated)."""
    d = os.path.join(EXAMPLES, design)
    out = os.path.join(work, "rtl.json")
    script = "".join(f"read_liberty -lib {f}; " for f in lib_files())
    script += f"read_verilog {os.path.join(d, design + '.v')}; hierarchy -top {design}; proc; flatten; write_json {out}"
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if p.returncode != 0:
        raise Bad(f"{design}: yosys could not elaborate {design}.v: {(p.stderr or p.stdout).strip()[-300:]}")
    with open(out) as f:
        mod = json.load(f)["modules"][design]
    cells = lib_cells()
    return dict(collections.Counter(c["type"] for c in mod["cells"].values() if c["type"] in cells))


def orfs(design, work, jobs, target="finish", extra=None):
    """ORFS make; returns (exit code, seconds). extra: make variables (planted faults)."""
    cmd = ["make", "-C", flow_home(), f"DESIGN_CONFIG={os.path.join(EXAMPLES, design, 'config.mk')}",
           f"WORK_HOME={work}", f"NUM_CORES={jobs}", f"ETCHPHASE_GDS={os.path.join(VIEWS, 'gds', 'etchphase_sg13g2.gds')}"] + [f"{k}={v}" for k, v in (extra or {}).items()] + [target]
    t = time.time()
    with open(os.path.join(work, "make.log"), "w") as log:
        r = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    return r.returncode, time.time() - t


def step_times(work, design):
    """Elapsed seconds per ORFS step, from each step's log."""
    out = {}
    for lg in sorted(glob.glob(os.path.join(work, "logs", PLATFORM, design, "base", "*.log"))):
        with open(lg, errors="replace") as f:
            m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read())
        if m:
            h, mi, s = m[-1]
            out[os.path.splitext(os.path.basename(lg))[0]] = round(int(h or 0) * 3600 + int(mi) * 60 + float(s), 1)
    return out


def results(work, design):
    return os.path.join(work, "results", PLATFORM, design, "base")


FINAL_TCL = r"""
read_db $::env(ODB)
set block [ord::get_db_block]
foreach inst [$block getInsts] { puts "MASTER [[$inst getMaster] getName]" }
if {$::env(CDL) ne ""} {
    write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(CDL)
    puts "CDL written"
}
if {$::env(SDC) ne ""} {
    foreach lib $::env(LIBS) { read_liberty $lib }
    read_sdc $::env(SDC)
    puts "CLOCKS [llength [all_clocks]]"
    check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
    puts "CHECK_SETUP_DONE"
}
"""


def final_db(work, design, odb, cdl=None, sdc=None):
    """Masters per instance in odb; write the CDL; the STA figures."""
    tcl = os.path.join(work, "final.tcl")
    with open(tcl, "w") as f:
        f.write(FINAL_TCL)
    masters = " ".join([os.path.join(platform_dir(), "cdl", "sg13g2_stdcell.cdl"),
                        os.path.join(ROOT, "lib", "cdl", "etchphase_sg13g2.cdl")])
    env = dict(os.environ, ODB=odb, CDL=cdl or "", CDL_MASTERS=masters, SDC=sdc or "", LIBS=" ".join(lib_files()))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, env=env,
                       timeout=600)
    txt = p.stdout + p.stderr
    if p.returncode != 0 or (cdl and "CDL written" not in txt) or (sdc and "CHECK_SETUP_DONE" not in txt):
        raise Bad(f"{design}: OpenROAD on {odb} failed: {txt.strip()[-400:]}")
    counts = collections.Counter(l.split()[1] for l in txt.splitlines() if l.startswith("MASTER "))
    sta = {}
    if sdc:
        for k in ("CLOCKS",):
            m = re.search(rf"^{k} (\S+)", txt, re.M)
            sta[k.lower()] = float(m.group(1)) if m else None
        body = txt[txt.index(f"CLOCKS"):txt.index("CHECK_SETUP_DONE")]
        sta["check_setup"] = [l.strip() for l in body.splitlines()[1:] if l.strip() and not l.startswith("[INFO")]
    return dict(counts), sta


STRIP = r'''
import sys, klayout.db as db
src, dst, top = sys.argv[1:4]
lay = db.Layout(); lay.read(src)
t = lay.cell(top)
if t is None:
    sys.exit(f"no cell {top} in {src}")
n = 0
for c in lay.each_cell():
    if c.cell_index() == t.cell_index():
        continue
    for li in lay.layer_indexes():
        sh = c.shapes(li)
        for s in list(sh.each(db.Shapes.STexts)):
            sh.erase(s); n += 1
lay.write(dst)
print(n)
'''


def signoff(design, work, summary, drc=True):
    """Kit DRC of 6_final.gds and kit LVS of its label-stripped copy against the assembled CDL."""
    res = results(work, design)
    so = os.path.join(work, "signoff")
    os.makedirs(so, exist_ok=True)
    gds = os.path.join(res, "6_final.gds")
    top_cdl = os.path.join(so, design + "_top.cdl")
    if not os.path.isfile(gds):
        raise Bad(f"{design}: no {gds} (ORFS did not finish)")
    lgds = os.path.join(so, design + "_lvs.gds")
    p = subprocess.run([kit.python_exe(), "-c", STRIP, gds, lgds, design], capture_output=True, text=True)
    if p.returncode != 0:
        raise Bad(f"{design}: stripping subcell texts failed: {(p.stderr or p.stdout).strip()[-200:]}")
    summary["subcell_texts_removed"] = int(p.stdout.strip())
    cdl = os.path.join(so, design + ".cdl")
    with open(cdl + ".tmp", "w") as out:
        for f in (os.path.join(platform_dir(), "cdl", "sg13g2_stdcell.cdl"),
                  os.path.join(ROOT, "lib", "cdl", "etchphase_sg13g2.cdl"), top_cdl):
            with open(f) as fh:
                out.write(fh.read().rstrip() + "\n\n")
    os.replace(cdl + ".tmp", cdl)
    with cf.ThreadPoolExecutor(2) as ex:
        fl = ex.submit(kit.lvs, lgds, cdl, design, os.path.join(so, "lvs"))
        fd = ex.submit(kit.drc, gds, design, os.path.join(so, "drc")) if drc else None
        verdict, lsec = fl.result()
        summary["lvs"], summary["lvs_s"] = verdict, round(lsec, 1)
        if fd:
            counts, dsec = fd.result()
            summary["drc_violations"], summary["drc_rules"], summary["drc_s"] = sum(counts.values()), dict(counts), round(dsec, 1)


def route_violations(work, design):
    lg = os.path.join(work, "logs", PLATFORM, design, "base", "5_2_route.log")
    if not os.path.isfile(lg):
        return None
    with open(lg, errors="replace") as f:
        m = re.findall(r"Number of violations = (\d+)", f.read())
    return int(m[-1]) if m else None


def orfs_timing(work, design):
    """ORFS's own sign-off STA (6_report, extracted parasitics): worst slacks (ns), violation counts."""
    f = os.path.join(work, "logs", PLATFORM, design, "base", "6_report.json")
    if not os.path.isfile(f):
        return {}
    with open(f) as fh:
        m = json.load(fh)
    keys = {"setup_ws": "finish__timing__setup__ws", "hold_ws": "finish__timing__hold__ws",
            "setup_violations": "finish__timing__drv__setup_violation_count",
            "hold_violations": "finish__timing__drv__hold_violation_count",
            "clock_gate_cells": "finish__design__instance__count__class:clock_gate_cell"}
    return {k: m.get(v) for k, v in keys.items()}


def etchphase_lines(work, design):
    out = []
    for lg in sorted(glob.glob(os.path.join(work, "logs", PLATFORM, design, "base", "*.log"))):
        with open(lg, errors="replace") as f:
            out += [l.strip() for l in f if l.startswith("ETCHPHASE")]
    return out


def removed(rtl, final):
    """Masters the RTL instantiates with fewer instances at the end: {master: (rtl, final)}."""
    return {m: (n, final.get(m, 0)) for m, n in sorted(rtl.items()) if final.get(m, 0) < n}


def run_design(design, work, jobs, do_signoff=True, extra=None, target="finish"):
    os.makedirs(work, exist_ok=True)
    s = {"design": design}
    s["rtl_instances"] = rtl_counts(design, work)
    rc, secs = orfs(design, work, jobs, target, extra)
    s["orfs_exit"], s["orfs_s"] = rc, round(secs, 1)
    s["steps_s"] = step_times(work, design)
    s["etchphase"] = etchphase_lines(work, design)
    res = results(work, design)
    odbs = sorted(glob.glob(os.path.join(res, "[1-6]_*.odb")), key=os.path.getmtime)
    final = os.path.join(res, "6_final.odb")
    odb = final if os.path.isfile(final) else (odbs[-1] if odbs else None)
    if odb is None:
        raise Bad(f"{design}: ORFS wrote no .odb (exit {rc}); see {work}/make.log")
    s["odb"] = os.path.basename(odb)
    top_cdl = os.path.join(work, "signoff", design + "_top.cdl") if odb == final else None
    if top_cdl:
        os.makedirs(os.path.dirname(top_cdl), exist_ok=True)
    sdc = os.path.join(res, "6_final.sdc") if odb == final else None
    s["final_instances"], s["sta"] = final_db(work, design, odb, top_cdl, sdc)
    s["removed"] = {m: list(v) for m, v in removed(s["rtl_instances"], s["final_instances"]).items()}
    s["route_violations"] = route_violations(work, design)
    s["orfs_timing"] = orfs_timing(work, design)
    if do_signoff and odb == final:
        signoff(design, work, s)
    ok = rc == 0 and odb == final and not s["removed"] and s["route_violations"] == 0
    t = s["orfs_timing"]
    ok = ok and not s["sta"].get("check_setup") and t.get("setup_violations") == 0 and t.get("hold_violations") == 0
    if do_signoff:
        ok = ok and s.get("drc_violations") == 0 and s.get("lvs") == "match"
    s["pass"] = bool(ok)
    with open(os.path.join(work, "summary.json"), "w") as f:
        json.dump(s, f, indent=1, sort_keys=True)
    return s


def fault_recipe(path):
    if tomllib is None:
        raise Bad("python 3.11+ needed to read the recipes (tomllib)")
    with open(path, "rb") as f:
        r = tomllib.load(f)
    for k in ("design", "expect"):
        if k not in r:
            raise Bad(f"{path}: no '{k}'")
    if r["design"] not in DESIGNS or r["expect"] not in ("cells_removed", "lvs_mismatch", "drc_latchup"):
        raise Bad(f"{path}: design must be one of {DESIGNS}, expect cells_removed, lvs_mismatch or drc_latchup")
    return r


def use_clock_lef(src, dst, pins):
    """The combined LEF with USE CLOCK on the given cell/pin pairs (the LEF issue 11 found)."""
    with open(src) as f:
        text = f.read()
    for cp in pins:
        cell, pin = cp.split("/")
        m = re.search(rf"(^MACRO {cell}\n.*?^END {cell}\n)", text, re.S | re.M)
        if not m:
            raise Bad(f"no MACRO {cell} in {src}")
        body = m.group(1)
        new = re.sub(rf"(    PIN {pin}\n(?:.*\n)*?\s+)USE SIGNAL ;", r"\1USE CLOCK ;", body, count=1)
        if new == body:
            raise Bad(f"{cell}/{pin}: no USE SIGNAL to change in {src}")
        text = text.replace(body, new)
    with open(dst, "w") as f:
        f.write(text)


SPARSE_TAPS = r'''
import sys, klayout.db as db
src, dst, top, master = sys.argv[1:5]
lay = db.Layout(); lay.read(src)
t = lay.cell(top)
rows = {}
for inst in t.each_inst():
    if inst.cell.name == master:
        rows.setdefault(inst.bbox().bottom, []).append(inst)
n = 0
for y, insts in rows.items():
    insts.sort(key=lambda i: i.bbox().left)
    for inst in insts[1:-1]:
        inst.delete(); n += 1
lay.write(dst)
print(n, len(rows))
'''


def run_fault(path, work_root, jobs):
    """A planted fault: returns (caught, line)."""
    r = fault_recipe(path)
    name = os.path.splitext(os.path.basename(path))[0]
    design = r["design"]
    work = os.path.join(work_root, f"fault_{name}")
    if os.path.isdir(work):
        shutil.rmtree(work)
    extra = {}
    if r.get("sparse_taps"):
        # the good run's routed block with every adb_tap but the first and last of each band row
        # removed: the kit's DRC must report latch-up (LU.a / LU.b)
        gds = os.path.join(results(os.path.join(work_root, design), design), "6_final.gds")
        if not os.path.isfile(gds):
            raise Bad(f"{name}: needs the good run of {design} first ({gds})")
        os.makedirs(work)
        bad = os.path.join(work, design + "_sparse_taps.gds")
        p = subprocess.run([kit.python_exe(), "-c", SPARSE_TAPS, gds, bad, design, "adb_tap"], capture_output=True, text=True)
        if p.returncode != 0:
            raise Bad(f"{name}: {(p.stderr or p.stdout).strip()[-200:]}")
        nrem, nrows = map(int, p.stdout.split())
        counts, _ = kit.drc(bad, design, os.path.join(work, "drc"))
        lu = {k: v for k, v in counts.items() if k.startswith("LU.")}
        caught = nrem > 0 and bool(lu)
        return caught, (f"{name} ({design}, {r['expect']}): {'caught' if caught else 'NOT caught'}: {nrem} adb_tap "
                        f"removed from {nrows} band rows; kit DRC {dict(counts)}")
    if r.get("use_clock"):
        os.makedirs(work)
        lef = os.path.join(work, "etchphase_use_clock.lef")
        use_clock_lef(os.path.join(ROOT, "lib", "lef", "etchphase_sg13g2.lef"), lef, r["use_clock"])
        extra["ETCHPHASE_LEF"] = lef
        s = run_design(design, work, jobs, do_signoff=False, extra=extra, target=r.get("target", "floorplan"))
        caught = bool(s["removed"])
        what = f"removed {s['removed']}" if caught else "no cell removed"
    else:
        # from the good run's CTS result: the fault is planted where the phases are connected
        gw = os.path.join(work_root, design)
        if not os.path.isfile(os.path.join(results(gw, design), "4_cts.odb")):
            raise Bad(f"{name}: needs the good run of {design} first ({gw})")
        shutil.copytree(gw, work, symlinks=True)
        for sub in ("results", "logs", "reports"):
            for f in glob.glob(os.path.join(work, sub, PLATFORM, design, "base", "[56]_*")):
                if os.path.isdir(f):
                    shutil.rmtree(f)
                else:
                    os.remove(f)
        for f in ("summary.json",):
            if os.path.exists(os.path.join(work, f)):
                os.remove(os.path.join(work, f))
        shutil.rmtree(os.path.join(work, "signoff"), ignore_errors=True)
        extra["ETCHPHASE_PLANT"] = r["plant"]
        s = {"design": design}
        rc, secs = orfs(design, work, jobs, "finish", extra)
        s["orfs_exit"], s["orfs_s"] = rc, round(secs, 1)
        s["etchphase"] = etchphase_lines(work, design)
        planted = [l for l in s["etchphase"] if l.startswith("ETCHPHASE planted")]
        if rc != 0 or not planted:
            return False, f"{name}: ORFS exit {rc}, planted: {planted or 'nothing'}; see {work}/make.log"
        res = results(work, design)
        top_cdl = os.path.join(work, "signoff", design + "_top.cdl")
        os.makedirs(os.path.dirname(top_cdl), exist_ok=True)
        final_db(work, design, os.path.join(res, "6_final.odb"), top_cdl)
        signoff(design, work, s, drc=False)
        caught = s["lvs"] == "mismatch"
        what = f"{planted[0][len('ETCHPHASE planted: '):]}; LVS {s['lvs']}"
    return caught, f"{name} ({design}, {r['expect']}): {'caught' if caught else 'NOT caught'}: {what}"


def report(path, summaries, faults, jobs):
    L = ["# etchphase_sg13g2 in OpenROAD-flow-scripts: the example designs",
         "",
         f"Written by `flow/orfs/run.py` (`make orfs-examples`); ORFS at $FLOW_HOME, NUM_CORES={jobs}, "
         "kit DRC (run_drc.py, all rules, --no_density) and LVS (run_lvs.py) through flow/signoff/kit.py. "
         "How the library enters the flow: docs/orfs.md.",
         ""]
    for s in summaries:
        L.append(f"## {s['design']} ({'pass' if s['pass'] else 'FAIL'})")
        L.append("")
        L.append(f"- ORFS total {s['orfs_s']} s; detailed route violations {s['route_violations']}; "
                 f"kit DRC {s.get('drc_violations')} violation(s) in {s.get('drc_s')} s {s.get('drc_rules') or ''}; "
                 f"kit LVS {s.get('lvs')} in {s.get('lvs_s')} s")
        sta = s.get("sta", {})
        t = s.get("orfs_timing", {})
        L.append(f"- STA (ORFS 6_report, typ, extracted): {int(sta.get('clocks') or 0)} clocks, worst setup slack "
                 f"{t.get('setup_ws')} ns, worst hold slack {t.get('hold_ws')} ns, setup/hold violations "
                 f"{t.get('setup_violations')}/{t.get('hold_violations')}, clock-gate cells {t.get('clock_gate_cells')}; "
                 f"check_setup (unconstrained endpoints, unclocked, loops): "
                 f"{'; '.join(sta.get('check_setup') or []) or 'nothing reported'}")
        L.append(f"- library cells removed by any step: {s['removed'] or 'none'}")
        for l in s["etchphase"]:
            L.append(f"- `{l}`")
        L.append("")
        L.append("| step | s |")
        L.append("|---|---|")
        for k, v in s["steps_s"].items():
            L.append(f"| {k} | {v} |")
        L.append("")
        L.append("| master | RTL | 6_final |")
        L.append("|---|---|---|")
        ms = sorted(set(s["rtl_instances"]) | set(s["final_instances"]))
        for m in ms:
            L.append(f"| {m} | {s['rtl_instances'].get(m, 0)} | {s['final_instances'].get(m, 0)} |")
        L.append("")
    if faults:
        L.append("## Planted faults")
        L.append("")
        for ok, line in faults:
            L.append(f"- {line}")
        L.append("")
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(L))
    os.replace(path + ".tmp", path)


def main():
    global VIEWS
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--designs", default=",".join(DESIGNS))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "orfs"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--report")
    ap.add_argument("--faults", help="folder of planted-fault recipes (*.toml)")
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--faults-only", action="store_true", help="reuse the designs' last runs in --work")
    ap.add_argument("--views", default=VIEWS, help="the views folder whose GDS the flow merges (make views)")
    a = ap.parse_args()
    VIEWS = os.path.abspath(a.views)
    designs = [d for d in a.designs.split(",") if d]
    for d in designs:
        if d not in DESIGNS or not os.path.isfile(os.path.join(EXAMPLES, d, "config.mk")):
            raise Bad(f"no example design {d} (examples/orfs/{d}/config.mk)")
    if not os.path.isfile(os.path.join(VIEWS, "gds", "etchphase_sg13g2.gds")):
        raise Bad(f"no {VIEWS}/gds/etchphase_sg13g2.gds (make views)")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise Bad(f"{tool} not on PATH")
    flow_home()
    work = os.path.abspath(a.work)
    summaries = []
    for d in ([] if a.faults_only else designs):
        w = os.path.join(work, d)
        if os.path.isdir(w):
            shutil.rmtree(w)
        s = run_design(d, w, a.jobs, not a.no_signoff)
        summaries.append(s)
        print(f"{d}: {'pass' if s['pass'] else 'FAIL'}: ORFS {s['orfs_s']} s (exit {s['orfs_exit']}), route violations "
              f"{s['route_violations']}, DRC {s.get('drc_violations')} {s.get('drc_rules') or ''}, LVS {s.get('lvs')}, "
              f"removed {s['removed'] or 'none'}; instances {sum(s['final_instances'].values())}; STA setup/hold slack "
              f"{s['orfs_timing'].get('setup_ws')}/{s['orfs_timing'].get('hold_ws')} ns, violations "
              f"{s['orfs_timing'].get('setup_violations')}/{s['orfs_timing'].get('hold_violations')}, "
              f"check_setup {len(s['sta'].get('check_setup') or [])} line(s)", flush=True)
    faults = []
    if a.faults:
        recipes = [r for r in sorted(glob.glob(os.path.join(a.faults, "*.toml"))) if fault_recipe(r)["design"] in designs]
        if not recipes:
            raise Bad(f"no recipes for {', '.join(designs)} in {a.faults}")
        with cf.ThreadPoolExecutor(len(recipes)) as ex:
            futs = [ex.submit(run_fault, r, work, max(1, a.jobs // len(recipes))) for r in recipes]
            for f in futs:
                ok, line = f.result()
                faults.append((ok, line))
                print(f"fault {line}", flush=True)
    if a.report:
        report(a.report, summaries, faults, a.jobs)
    good = all(s["pass"] for s in summaries) and all(ok for ok, _ in faults)
    return 0 if good else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Bad as e:
        print(f"run.py: {e}", file=sys.stderr)
        sys.exit(2)
    except kit.KitError as e:
        print(f"run.py: {e}", file=sys.stderr)
        sys.exit(1)
