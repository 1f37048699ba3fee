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
    if {$::env(SPEF) ne ""} { read_spef $::env(SPEF) }
    # every adiabatic instance: its phase clock, PC's slew, the worst setup and hold paths from
    # its outputs, with the clocks as ORFS leaves them (propagated) and again ideal
    set adb {}
    foreach inst [get_cells *] {
        if {[lsearch -exact $::env(ADB_MASTERS) [get_property $inst ref_name]] >= 0} { lappend adb $inst }
    }
    foreach mode $::env(CLOCK_MODE) {
        if {$mode eq "propagated"} { set_propagated_clock [all_clocks] } else { unset_propagated_clock [all_clocks] }
        foreach inst $adb {
            set pc [get_pins -of_objects $inst -filter "lib_pin_name==PC"]
            set line "ADB mode=$mode inst=[get_full_name $inst] master=[get_property $inst ref_name]"
            append line " pcnet=[get_full_name [get_nets -of_objects $pc]] pcslew=[get_property $pc slew_max]"
            set cl {}
            foreach c [get_property $pc clocks] {
                lappend cl "[get_name $c]:[get_full_name [get_property $c sources]]:[get_property $c period]"
            }
            append line " clocks=[join $cl ,]"
            set outs [get_pins -of_objects $inst -filter "direction==output"]
            foreach {kind pd} {setup max hold min} {
                set pes [find_timing_paths -through $outs -path_delay $pd]
                if {[llength $pes] == 0} { append line " $kind=none"; continue }
                set pe [lindex $pes 0]
                foreach q $pes { if {[get_property $q slack] < [get_property $pe slack]} { set pe $q } }
                set ep [get_property $pe endpoint]
                set epm port
                catch { set epm [get_property [get_cells -of_objects $ep] ref_name] }
                set sc [get_property $pe startpoint_clock]
                append line " $kind=[get_property $pe slack] ${kind}_from=[expr {$sc eq "" ? "none" : [get_name $sc]}]"
                append line " ${kind}_arrival=[get_property [lindex [get_property $pe points] 0] arrival] ${kind}_to=$epm"
            }
            puts $line
        }
        if {[llength $adb] > 0} {
            set mid [lindex $adb [expr {[llength $adb] / 2}]]
            puts "PATH_BEGIN $mode"
            report_checks -through [get_pins -of_objects $mid -filter "direction==output"] -format full_clock_expanded -fields {slew}
            report_checks -path_delay min -through [get_pins -of_objects $mid -filter "direction==output"] -format full_clock_expanded -fields {slew}
            puts "PATH_END $mode"
        }
    }
    puts "ADB_DONE"
}
"""


def adiabatic_masters():
    """The timed adiabatic cells: those of the adiabatic Liberty with a PC pin (the phase clock)."""
    with open(lib_files()[2]) as fh:
        text = fh.read()
    out = []
    for m in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M):
        nxt = re.search(r"^\s*cell\s*\(", text[m.end():], re.M)
        body = text[m.end():m.end() + nxt.start()] if nxt else text[m.end():]
        if re.search(r"pin\s*\(\s*\"?PC\"?\s*\)", body):
            out.append(m.group(1))
    return out


def adb_records(txt):
    """The ADB lines of FINAL_TCL: {(mode, inst): {key: value}}."""
    recs = {}
    for l in txt.splitlines():
        if l.startswith("ADB mode="):
            kv = dict(f.split("=", 1) for f in l[4:].split(" ") if "=" in f)
            recs[(kv["mode"], kv["inst"])] = kv
    return recs


def adiabatic_sta(recs, compare=True):
    """Checks of every adiabatic instance's timing (docs/orfs.md, STA): exactly one clock on PC,
    the one whose source is PC's net; a setup and a hold path from its outputs launched by that
    clock, both with positive slack; setup slack below a phase (T/4) into another adiabatic cell
    (a cell two phases late has more: docs/liberty-adiabatic.md); and the propagated clocks ORFS
    signs off with give PC the same slew and the outputs the same arrival as the ideal clocks of
    the SDC (a phase port without set_input_transition has slew 0 at PC when propagated, and the
    cells' delays fall off their tables). Returns (summary, problems)."""
    adb = {k[1] for k in recs}
    problems = []
    worst = {"setup": None, "hold": None}
    for inst in sorted(adb):
        p, i = recs.get(("propagated", inst)), recs.get(("ideal", inst))
        if not compare:
            i = p
        if not p or not i:
            problems.append(f"{inst}: not timed in both clock modes")
            continue
        cl = [c.split(":") for c in p["clocks"].split(",") if c]
        if len(cl) != 1 or cl[0][1] != p["pcnet"]:
            problems.append(f"{inst} ({p['master']}): PC on net {p['pcnet']} has clocks {p['clocks'] or 'none'}, "
                            f"expected one clock from {p['pcnet']}")
            continue
        clk, period = cl[0][0], float(cl[0][2])
        for kind in ("setup", "hold"):
            if p.get(kind, "none") == "none":
                problems.append(f"{inst}: no {kind} path from its outputs")
                continue
            sl = float(p[kind])
            worst[kind] = sl if worst[kind] is None else min(worst[kind], sl)
            if p[f"{kind}_from"] != clk:
                problems.append(f"{inst}: {kind} path launched by {p[f'{kind}_from']}, not {clk}")
            if sl <= 0:
                problems.append(f"{inst}: {kind} slack {sl:.3f} ns")
            if kind == "setup" and p["setup_to"] in recs_masters(recs) and sl >= period / 4:
                problems.append(f"{inst}: setup slack {sl:.3f} ns into {p['setup_to']} is a phase (T/4 = "
                                f"{period / 4:g} ns) or more: the receiver is phases late")
            if p[f"{kind}_to"] not in recs_masters(recs):
                continue  # into CMOS or a port: the 50 % thresholds there see a port edge, not PC's 10 % point
            for key, tol in ((kind, 0.05), (f"{kind}_arrival", 0.05)):
                if i.get(key, "none") == "none" or abs(float(p[key]) - float(i[key])) > tol:
                    problems.append(f"{inst}: {key} {p[key]} with propagated clocks, {i.get(key)} ideal")
        ps, is_ = float(p["pcslew"]), float(i["pcslew"])
        if abs(ps - is_) > 0.005 * max(is_, 1e-3):
            problems.append(f"{inst}: PC slew {ps:g} ns with propagated clocks, {is_:g} ns ideal "
                            "(set_input_transition on the phase ports: docs/orfs.md)")
    summ = {"adiabatic_instances": len(adb), "worst_setup": worst["setup"], "worst_hold": worst["hold"]}
    return summ, problems


def recs_masters(recs):
    return {v["master"] for v in recs.values()}


def openroad_final(work, design, odb, cdl, sdc, spef, mode):
    tcl = os.path.join(work, "final.tcl")
    with open(tcl, "w") as f:
        f.write(FINAL_TCL)
    masters = " ".join([os.path.join(platform_dir(), "cdl", "sg13g2_stdcell.cdl"),
                        os.path.join(ROOT, "lib", "cdl", "etchphase_sg13g2.cdl")])
    env = dict(os.environ, ODB=odb, CDL=cdl or "", CDL_MASTERS=masters, SDC=sdc or "", LIBS=" ".join(lib_files()),
               SPEF=spef if spef and os.path.isfile(spef) else "", ADB_MASTERS=" ".join(adiabatic_masters()),
               CLOCK_MODE=mode)
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, env=env,
                       timeout=600)
    txt = p.stdout + p.stderr
    if p.returncode != 0 or (cdl and "CDL written" not in txt) or (sdc and "ADB_DONE" not in txt):
        raise Bad(f"{design}: OpenROAD on {odb} failed: {txt.strip()[-400:]}")
    return txt


def final_db(work, design, odb, cdl=None, sdc=None, spef=None, ideal_sdc=None):
    """Masters per instance in odb; write the CDL; the STA figures: with sdc (ORFS's, clocks
    propagated as ORFS signs off) and again with ideal_sdc (the designer's, ideal clocks)."""
    txt = openroad_final(work, design, odb, cdl, sdc, spef, "propagated")
    if sdc and ideal_sdc:
        txt2 = openroad_final(work, design, odb, None, ideal_sdc, spef, "ideal")
        txt += "\n" + "\n".join(l for l in txt2.splitlines() if l.startswith("ADB mode="))
    counts = collections.Counter(l.split()[1] for l in txt.splitlines() if l.startswith("MASTER "))
    sta = {}
    if sdc:
        for k in ("CLOCKS",):
            m = re.search(rf"^{k} (\S+)", txt, re.M)
            sta[k.lower()] = float(m.group(1)) if m else None
        body = txt[txt.index(f"CLOCKS"):txt.index("CHECK_SETUP_DONE")]
        sta["check_setup"] = [l.strip() for l in body.splitlines()[1:] if l.strip() and not l.startswith("[INFO")]
        sta["adiabatic"], sta["adiabatic_problems"] = adiabatic_sta(adb_records(txt), bool(ideal_sdc))
        m = re.search(r"^PATH_BEGIN propagated\n(.*?)^PATH_END propagated", txt, re.S | re.M)
        sta["path"] = m.group(1).strip("\n") if m else ""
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
    s["final_instances"], s["sta"] = final_db(work, design, odb, top_cdl, sdc, os.path.join(res, "6_final.spef"),
                                              os.path.join(EXAMPLES, design, "constraint.sdc"))
    s["removed"] = {m: list(v) for m, v in removed(s["rtl_instances"], s["final_instances"]).items()}
    s["route_violations"] = route_violations(work, design)
    s["orfs_timing"] = orfs_timing(work, design)
    if do_signoff and odb == final:
        signoff(design, work, s)
    return verdict(s, work, do_signoff)


def verdict(s, work, do_signoff):
    """Pass/fail of a design's run (after its sign-off, if any); writes summary.json."""
    ok = s["orfs_exit"] == 0 and s["odb"] == "6_final.odb" and not s["removed"] and s["route_violations"] == 0
    t = s["orfs_timing"]
    ok = ok and not s["sta"].get("check_setup") and t.get("setup_violations") == 0 and t.get("hold_violations") == 0
    ok = ok and not s["sta"].get("adiabatic_problems")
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
    kinds = ("cells_removed", "lvs_mismatch", "drc_latchup", "sta_adiabatic")
    if r["design"] not in DESIGNS or r["expect"] not in kinds:
        raise Bad(f"{path}: design must be one of {DESIGNS}, expect one of {', '.join(kinds)}")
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
    if r.get("sdc_drop"):
        # the good run's 6_final with ORFS's SDC less the named commands: the adiabatic STA check
        # (propagated against ideal clocks, slacks, phases) must fail
        res = results(os.path.join(work_root, design), design)
        if not os.path.isfile(os.path.join(res, "6_final.odb")):
            raise Bad(f"{name}: needs the good run of {design} first ({res})")
        os.makedirs(work)
        sdc = os.path.join(work, "6_final_damaged.sdc")
        with open(os.path.join(res, "6_final.sdc")) as f:
            lines = f.read().splitlines()
        pat = re.compile(r"^\s*(" + "|".join(map(re.escape, r["sdc_drop"])) + r")\b")
        kept = [l for l in lines if not pat.match(l)]
        with open(sdc, "w") as f:
            f.write("\n".join(kept) + "\n")
        _, sta = final_db(work, design, os.path.join(res, "6_final.odb"), None, sdc, os.path.join(res, "6_final.spef"),
                          os.path.join(EXAMPLES, design, "constraint.sdc"))
        probs = sta["adiabatic_problems"]
        caught = len(lines) > len(kept) and bool(probs)
        return caught, (f"{name} ({design}, {r['expect']}): {'caught' if caught else 'NOT caught'}: "
                        f"{len(lines) - len(kept)} SDC line(s) {'/'.join(r['sdc_drop'])} removed; "
                        f"{len(probs)} problem(s){', first: ' + probs[0] if probs else ''}")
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
        # (the good run's sign-off may be writing gw/signoff meanwhile: not copied)
        shutil.copytree(gw, work, symlinks=True, ignore=lambda d, names: ["signoff"] if os.path.samefile(d, gw) else [])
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
        ad = sta.get("adiabatic") or {}
        if ad.get("adiabatic_instances"):
            probs = sta.get("adiabatic_problems") or []
            L.append(f"- adiabatic STA (flow/orfs/run.py on 6_final with 6_final.spef, typ; propagated clocks as ORFS "
                     f"signs off, against the ideal clocks of constraint.sdc): {ad['adiabatic_instances']} adiabatic "
                     f"instances, each clocked by its own phase and timed from its outputs; worst setup slack "
                     f"{ad['worst_setup']:.3f} ns, worst hold slack {ad['worst_hold']:.3f} ns; "
                     f"{'no problem' if not probs else str(len(probs)) + ' problem(s): ' + '; '.join(probs[:5])}")
        L.append(f"- library cells removed by any step: {s['removed'] or 'none'}")
        for l in s["etchphase"]:
            L.append(f"- `{l}`")
        L.append("")
        L.append("| step | s |")
        L.append("|---|---|")
        for k, v in s["steps_s"].items():
            L.append(f"| {k} | {v} |")
        L.append("")
        if sta.get("path"):
            L.append("A stage in the middle of the chain (report_checks, propagated clocks, setup then hold):")
            L.append("")
            L.append("```")
            L.extend(l.rstrip() for l in sta["path"].splitlines())
            L.append("```")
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
    recipes = []
    if a.faults:
        recipes = [r for r in sorted(glob.glob(os.path.join(a.faults, "*.toml"))) if fault_recipe(r)["design"] in designs]
        if not recipes:
            raise Bad(f"no recipes for {', '.join(designs)} in {a.faults}")
    # Each design's ORFS run in turn on all cores; then its kit sign-off and its planted faults (which
    # need only the run's results) side by side with the next design's run.
    summaries, faults, pending = [], [], []
    nf = max(1, len(recipes))
    with cf.ThreadPoolExecutor(2 + len(recipes)) as ex:
        for d in ([] if a.faults_only else designs):
            w = os.path.join(work, d)
            if os.path.isdir(w):
                shutil.rmtree(w)
            s = run_design(d, w, a.jobs, False)
            ok_final = s["odb"] == "6_final.odb"
            fs = ex.submit(signoff, d, w, s) if ok_final and not a.no_signoff else None
            pending.append((d, w, s, fs))
            for r in recipes:
                if fault_recipe(r)["design"] == d:
                    faults.append(ex.submit(run_fault, r, work, max(1, a.jobs // nf)))
        if a.faults_only:
            faults = [ex.submit(run_fault, r, work, max(1, a.jobs // nf)) for r in recipes]
        for d, w, s, fs in pending:
            if fs:
                fs.result()
            verdict(s, w, not a.no_signoff)
            summaries.append(s)
            sta = s["sta"].get("adiabatic") or {}
            print(f"{d}: {'pass' if s['pass'] else 'FAIL'}: ORFS {s['orfs_s']} s (exit {s['orfs_exit']}), route violations "
                  f"{s['route_violations']}, DRC {s.get('drc_violations')} {s.get('drc_rules') or ''}, LVS {s.get('lvs')}, "
                  f"removed {s['removed'] or 'none'}; instances {sum(s['final_instances'].values())}; STA setup/hold slack "
                  f"{s['orfs_timing'].get('setup_ws')}/{s['orfs_timing'].get('hold_ws')} ns, violations "
                  f"{s['orfs_timing'].get('setup_violations')}/{s['orfs_timing'].get('hold_violations')}, "
                  f"check_setup {len(s['sta'].get('check_setup') or [])} line(s); adiabatic instances timed "
                  f"{sta.get('adiabatic_instances', 0)}, worst setup/hold {sta.get('worst_setup')}/{sta.get('worst_hold')} ns, "
                  f"problems {len(s['sta'].get('adiabatic_problems') or [])}"
                  + "".join(f"\n  {p}" for p in (s['sta'].get('adiabatic_problems') or [])[:5]), flush=True)
        res = []
        for f in faults:
            ok, line = f.result()
            res.append((ok, line))
            print(f"fault {line}", flush=True)
        faults = res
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
