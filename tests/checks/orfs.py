"""The library in OpenROAD-flow-scripts (issue 11): the views of `make views`, and the two example
designs of examples/orfs/ through ORFS at $FLOW_HOME with the kit's DRC and LVS, cell counts and
planted faults (flow/orfs/run.py, tests/cases/orfs/)."""
import glob
import json
import os
import re
import shutil
import subprocess

VIEWS = os.path.join("flow", "views", "make_views.py")
RUN = os.path.join("flow", "orfs", "run.py")
FAULTS = os.path.join("tests", "cases", "orfs")


def _views(d, check_lib=True):
    """Fresh views in d/views from the binary under test; returns the folder. check_lib: the
    committed lib/lef and lib/cdl must equal them (test_views_library; the ORFS runs only need the
    fresh GDS, so a cell added without `make views` fails that one test, not every ORFS run)."""
    out = os.path.join(d, "views")
    p = subprocess.run([H.kit.python_exe(), VIEWS, "--bin", H.A.bin, "--out", out] + (["--check-lib"] if check_lib else []),
                       cwd=H.ROOT, capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"make_views exit {p.returncode}: {(p.stdout + p.stderr)[-800:]}"
    return out, p.stdout.strip()


def test_views_library():
    """make_views.py into a fresh folder: LEF and CDL equal to the committed lib/ views; the LEF has
    SITE AdbSite once and a MACRO for every cell, OpenROAD reads it after the kit's LEF; the GDS holds
    every cell, the CDL a .SUBCKT for every cell; yosys and iverilog read both Verilog files; the
    folder holds etchphase.mk and its hooks. A committed LEF with one MACRO removed must fail the
    comparison."""
    d = H.work("orfs_views")
    out, line = _views(d)
    cells = H.CELLS_ALL()
    lef = open(os.path.join(out, "lef", "etchphase_sg13g2.lef")).read()
    assert len(re.findall(r"^SITE AdbSite$", lef, re.M)) == 1 and "SITE CoreSite\n" not in lef.replace("    SITE CoreSite", "")
    macros = re.findall(r"^MACRO (\w+)$", lef, re.M)
    assert sorted(macros) == sorted(cells), f"LEF macros {sorted(set(cells) ^ set(macros))} differ from the cell list"
    cdl = open(os.path.join(out, "cdl", "etchphase_sg13g2.cdl")).read()
    subs = re.findall(r"^\.SUBCKT (\S+)", cdl, re.M | re.I)
    assert set(cells) <= set(subs), f"CDL lacks {sorted(set(cells) - set(subs))}"
    g = subprocess.run([H.kit.python_exe(), "-c", "import sys, klayout.db as db\nl = db.Layout(); l.read(sys.argv[1])\n"
                        "print(' '.join(sorted(c.name for c in l.each_cell())))", os.path.join(out, "gds", "etchphase_sg13g2.gds")],
                       capture_output=True, text=True)
    assert g.returncode == 0 and set(cells) <= set(g.stdout.split()), f"GDS cells: {g.stdout[:300]} {g.stderr[-300:]}"
    for f in ["etchphase.mk"] + [f"orfs/{t}.tcl" for t in ("etchphase", "floorplan", "tapcell", "pdn_pre", "pdn_post", "phases")]:
        assert os.path.isfile(os.path.join(out, f)), f"views folder lacks {f}"
        assert open(os.path.join(out, f)).read() == open(os.path.join(H.ROOT, "lib", f)).read(), f"{f} differs from lib/{f}"
    libs = glob.glob(os.path.join(out, "liberty", "*.lib"))
    assert len(libs) == 9, f"{len(libs)} Liberty files, expected 3 families x 3 corners"
    vs = [os.path.join(out, "verilog", f"etchphase_{f}.v") for f in ("cmos", "adiabatic", "pcg")]
    y = subprocess.run(["yosys", "-q", "-p", "; ".join(f"read_verilog {v}" for v in vs)], capture_output=True, text=True)
    assert y.returncode == 0, f"yosys: {(y.stdout + y.stderr)[-400:]}"
    i = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(d, "v.vvp")] + vs, capture_output=True, text=True)
    assert i.returncode == 0, f"iverilog: {(i.stdout + i.stderr)[-400:]}"
    tcl = os.path.join(d, "read.tcl")
    kitlef = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "lef")
    with open(tcl, "w") as f:
        f.write(f"read_lef {kitlef}/sg13g2_tech.lef\nread_lef {kitlef}/sg13g2_stdcell.lef\n"
                f"read_lef {out}/lef/etchphase_sg13g2.lef\n"
                "set n 0\nforeach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] { "
                "if {[string match sg13g2_* [$m getName]]} continue; incr n } }\nputs \"ETCH-MASTERS $n\"\n")
    o = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, timeout=300)
    txt = o.stdout + o.stderr
    assert o.returncode == 0 and f"ETCH-MASTERS {len(cells)}" in txt and "[ERROR" not in txt, txt[-600:]
    # planted: the committed LEF without one MACRO must fail the comparison
    bad = os.path.join(d, "badlib")
    os.makedirs(os.path.join(bad, "lef"))
    shutil.copytree(os.path.join(H.ROOT, "lib", "cdl"), os.path.join(bad, "cdl"))
    text = open(os.path.join(H.ROOT, "lib", "lef", "etchphase_sg13g2.lef")).read()
    text = re.sub(r"^MACRO adb_fill_2\n.*?^END adb_fill_2\n", "", text, flags=re.S | re.M)
    with open(os.path.join(bad, "lef", "etchphase_sg13g2.lef"), "w") as f:
        f.write(text)
    p = subprocess.run([H.kit.python_exe(), VIEWS, "--bin", H.A.bin, "--out", os.path.join(d, "views2"), "--check-lib",
                        "--lib-dir", bad], cwd=H.ROOT, capture_output=True, text=True, timeout=1800)
    assert p.returncode == 1 and "etchphase_sg13g2.lef differs" in p.stdout, f"damaged LEF not caught: {p.stdout[-400:]}"
    return f"{line.split(' -> ')[0]}; OpenROAD reads {len(cells)} macros; yosys, iverilog clean; a LEF without adb_fill_2 caught"


def _orfs(design, want_faults):
    d = H.work(f"orfs_{design}")
    views, _ = _views(d, check_lib=False)
    p = subprocess.run([H.kit.python_exe(), RUN, "--designs", design, "--work", os.path.join(d, "orfs"), "--views", views,
                        "--jobs", str(os.cpu_count() or 1), "--faults", FAULTS, "--report", os.path.join(d, "orfs.md")],
                       cwd=H.ROOT, capture_output=True, text=True, timeout=3600)
    out = p.stdout
    s = json.load(open(os.path.join(d, "orfs", design, "summary.json")))
    head = f"exit {p.returncode}: {out[-1500:]} {p.stderr[-500:]}"
    assert s["orfs_exit"] == 0 and s["odb"] == "6_final.odb", head
    assert not s["sta"].get("adiabatic_problems"), f"adiabatic STA: {s['sta']['adiabatic_problems'][:5]}"
    assert s["route_violations"] == 0, head
    assert s.get("drc_violations") == 0, f"kit DRC {s.get('drc_rules')}; " + head
    assert s.get("lvs") == "match", head
    assert not s["removed"] and s["rtl_instances"], f"cells removed: {s['removed']}"
    for m, n in s["rtl_instances"].items():
        assert s["final_instances"].get(m, 0) == n, f"{m}: {n} in the RTL, {s['final_instances'].get(m, 0)} in 6_final"
    t = s["orfs_timing"]
    assert t.get("setup_violations") == 0 and t.get("hold_violations") == 0 and not s["sta"]["check_setup"], f"STA: {t} {s['sta']}"
    caught = [l for l in out.splitlines() if l.startswith("fault ") and ": caught:" in l]
    missed = [l for l in out.splitlines() if l.startswith("fault ") and "NOT caught" in l]
    assert len(caught) == want_faults and not missed, f"planted faults: {caught} {missed}; " + head
    assert p.returncode == 0, head
    return s, caught


def test_orfs_adb_chain32():
    """examples/orfs/adb_chain32 (32 pfal_buf_x1 stages, if_sync, if_sense; only lib/etchphase.mk in
    its config) through ORFS: 0 route violations, kit DRC 0 (LU.a/LU.b included: the flow's taps), kit
    LVS match (phases on their tracks, supplies on their rails), every RTL cell in 6_final, STA with
    the four phase clocks clean; every pfal stage timed from its own phase clock, with the propagated
    clocks ORFS signs off with giving the same PC slew, arrivals and slacks as the ideal clocks;
    adb_tap and adb_fill placed by the flow. Planted: a phase Via2 on the next track and a VDD via on
    a Y pin must fail LVS; interior adb_tap removed must fail the kit's DRC with LU.a; the SDC without
    the phase ports' transition and latency must fail the adiabatic STA check."""
    s, caught = _orfs("adb_chain32", 4)
    f = s["final_instances"]
    ad = s["sta"]["adiabatic"]
    n = sum(v for k, v in s["rtl_instances"].items() if k.startswith("pfal_"))
    assert ad["adiabatic_instances"] == n and 0 < ad["worst_setup"] < 25 and ad["worst_hold"] > 0, f"adiabatic STA: {ad}"
    assert "clocked by pc" in s["sta"]["path"], s["sta"]["path"][:400]
    assert f.get("adb_tap", 0) > 0 and sum(v for k, v in f.items() if k.startswith("adb_fill")) > 0, f"taps/fills: {f}"
    ph = [l for l in s["etchphase"] if l.startswith("ETCHPHASE phases:")]
    assert ph and f" {s['rtl_instances']['pfal_buf_x1']} PC Via2 drops" in ph[0], ph
    return (f"ORFS {s['orfs_s']} s, DRC 0, LVS match, {sum(f.values())} instances ({f.get('adb_tap')} adb_tap); "
            f"{ad['adiabatic_instances']} stages timed, worst setup/hold {ad['worst_setup']:.2f}/{ad['worst_hold']:.2f} ns; "
            f"{ph[0][len('ETCHPHASE phases: '):]}; {len(caught)} planted faults caught")


def test_orfs_cmos_gate():
    """examples/orfs/cmos_gate (cmos_clkmux2 -> cmos_icg -> an 8-bit accumulator, if_sync, if_sense among
    kit cells) through ORFS: 0 route violations, kit DRC 0, LVS match, every RTL cell in 6_final, STA
    clean, cmos_icg a clock-gate cell. Planted: the USE CLOCK LEF must lose cmos_icg and cmos_clkmux2."""
    s, caught = _orfs("cmos_gate", 1)
    assert s["orfs_timing"].get("clock_gate_cells") == 1, s["orfs_timing"]
    return f"ORFS {s['orfs_s']} s, DRC 0, LVS match, {sum(s['final_instances'].values())} instances; {caught[0][6:]}"


def test_pcg_liberty():
    """lib/liberty/etchphase_pcg_*.lib (pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv, pcg_q4_trim):
    drawn, extracted and characterised anew at typ (flow/liberty/pcg_lib.py --check-regen, as many
    ngspice at a time as the harness's --jobs, at most 8): every table within 0.5 % of the committed
    tables (pcg_q4_hv's line capacitances and leakage, pcg_q4_trim's P/N capacitance at code 0 and 63,
    T0..T5 capacitance and leakage included), and the committed Liberty and Verilog exactly what those
    tables give. Planted: the committed tables with pcg_drv's typ cell_rise halved, pcg_q4_hv's typ PC0
    capacitance halved and pcg_q4_trim's typ P capacitance (code 0) halved must fail, each difference
    named."""
    d = H.work("pcg_liberty")
    run = lambda tables, w: subprocess.run(
        ["python3", os.path.join("flow", "liberty", "pcg_lib.py"), "--check-regen", "--corners", "typ", "--work",
         os.path.join(d, w), "--bin", H.A.bin, "--tables", tables, "--jobs", str(min(8, H.A.jobs))],
        cwd=H.ROOT, capture_output=True, text=True, timeout=1800)
    tables = os.path.join(H.ROOT, "lib", "liberty", "etchphase_pcg_tables.json")
    p = run(tables, "good")
    assert p.returncode == 0, f"exit {p.returncode}: {(p.stdout + p.stderr)[-800:]}"
    t = json.load(open(tables))
    for rec in t["results"]["typ"]["pcg_drv"]:
        if rec["kind"] == "arc":
            rec["tables"]["cell_rise"] = [[v / 2 for v in row] for row in rec["tables"]["cell_rise"]]
    q4 = [r for r in t["results"]["typ"]["pcg_q4_hv"] if r["kind"] == "cap_ac" and r["pin"] == "PC0"]
    assert len(q4) == 1, "no PC0 capacitance of pcg_q4_hv in the committed typ tables"
    q4[0]["cap"] /= 2
    tr = [r for r in t["results"]["typ"]["pcg_q4_trim"] if r["kind"] == "toggle" and r["pin"] == "P"]
    assert len(tr) == 1, "no code-0 P capacitance of pcg_q4_trim in the committed typ tables"
    tr[0]["cap"] = {k: [v / 2 for v in vs] for k, vs in tr[0]["cap"].items()}
    bad = os.path.join(d, "halved.json")
    with open(bad, "w") as f:
        json.dump(t, f)
    q = run(bad, "bad")
    errs = [l for l in q.stdout.splitlines() if l.startswith("ERROR: ")]
    assert q.returncode == 1 and any("pcg_drv" in l and "cell_rise" in l for l in errs), \
        f"halved cell_rise not caught: {q.stdout[-600:]}"
    assert any("pcg_q4_hv" in l and l.split(":")[1].endswith("/cap") for l in errs), \
        f"halved pcg_q4_hv PC0 capacitance not caught: {q.stdout[-600:]}"
    assert {"rise", "fall"} <= {l.split(":")[1].rsplit("/", 1)[-1] for l in errs
                                if "pcg_q4_trim" in l and "/cap/" in l.split(":")[1]}, \
        f"halved pcg_q4_trim P capacitance not caught: {q.stdout[-600:]}"
    return (p.stdout.strip().splitlines()[-1] + "; halved pcg_drv cell_rise, pcg_q4_hv PC0 and pcg_q4_trim P "
            "capacitance caught")


TESTS = [test_orfs_cmos_gate, test_orfs_adb_chain32, test_pcg_liberty, test_views_library]
