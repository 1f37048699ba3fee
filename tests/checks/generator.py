"""The power-clock generator of issue 13: start-up from a supply ramp, swing, and the thick-oxide
driver's devices as the kit's LVS sees them."""
import os
import subprocess
import sys

CHECK_START = os.path.join("flow", "pcg", "check_start.py")


def start(*args):
    return subprocess.run([sys.executable, os.path.join(H.ROOT, CHECK_START), *args], cwd=H.ROOT,
                          capture_output=True, text=True)


def start_cpu(extract_dir, *args):
    """check_start.py on the extracted netlists in extract_dir -> (CompletedProcess, its CPU seconds)."""
    return H.run_cpu([sys.executable, os.path.join(H.ROOT, CHECK_START), "--netlist", "extracted", *args],
                     env=dict(os.environ, PCG_EXTRACT_DIR=extract_dir))


def lines(p, word):
    return [l for l in p.stdout.splitlines() if l.startswith(word)]


def test_generator_startup_and_swing():
    """Every shipped generator (the rings pcg_drv or pcg_drv_hv with pcg_clamp_ref and pcg_start; the
    two-phase pcg_x2_hv with pcg_start, a 2.2 mH inductor at Q_L 40 and pads; the four-phase pcg_q4_hv
    with pcg_start, two 2.2 mH inductors at Q_L 40 and pads; CDL) starts from a 1 us supply ramp (no
    .ic, no uic) at typ, slow and fast, its phases stay in order (the rings in every period from the
    start on, pcg_q4_hv in every period of its last 5 us), and every phase stays within
    -0.3 V .. VDD + 0.3 V over the whole run (flow/pcg/check_start.py). Planted faults: without
    pcg_start no generator starts at any corner (the start check fails for each of the 12); with
    pcg_clamp_gs in place of pcg_clamp_ref the rings' swing check fails at typ; pcg_q4_hv with its lead
    capacitors on the lagging neighbour (tests/cases/generator/q4_lead_on_lagging_line.toml) locks the
    wrong way round and its order check fails at every corner."""
    good = start()
    assert good.returncode == 0 and lines(good, "PASS") and not lines(good, "FAIL"), \
        good.stdout[-2500:] + good.stderr[-800:]
    n = len(lines(good, "PASS"))
    assert n == 48, f"{n} checks passed, expected 4 generators x 3 corners x 4 checks: {good.stdout[-1500:]}"
    noaid = start("--fault", "noaid")
    latched = [l for l in lines(noaid, "FAIL") if "starts from the 1 us ramp" in l and "latched" in l]
    assert noaid.returncode == 1 and len(latched) == 12, \
        f"without pcg_start no generator may start ({len(latched)}/12 did not): {noaid.stdout[-2500:]}{noaid.stderr[-500:]}"
    gs = start("--fault", "gsclamp", "--corners", "typ")
    swing = [l for l in lines(gs, "FAIL") if "swing" in l]
    assert gs.returncode == 1 and swing, f"gs clamps must break the swing limit: {gs.stdout[-1500:]}{gs.stderr[-500:]}"
    rev = start("--fault-file", os.path.join(H.ROOT, "tests", "cases", "generator", "q4_lead_on_lagging_line.toml"))
    order = [l for l in lines(rev, "FAIL") if "pcg_q4_hv phase order" in l]
    assert rev.returncode == 1 and len(order) == 3, \
        f"pcg_q4_hv with its lead capacitors on the lagging line must fail the order check at 3 corners ({len(order)}): " \
        f"{rev.stdout[-1500:]}{rev.stderr[-500:]}"
    t = good.stdout.strip().splitlines()[-1].split(", ")[-1]
    return (f"{n} checks pass ({t}); no start-up cell: 12/12 do not start; gs clamps: {len(swing)} swing failure(s); "
            f"pcg_q4_hv lead on the lagging line: order fails at 3/3 corners")


def test_generator_q4_extracted():
    """pcg_q4_hv as drawn: etchphase draws it and pcg_start, Magic extracts both (flow/extract --check:
    devices, their W/L and nets, the rhigh and cap_cmim included, match the hand-written CDL, and netgen
    LVS with the kit's setup agrees), and the extracted pcg_q4_hv with the extracted pcg_start, two
    2.2 mH inductors at Q_L 40 and pads, starts from a 1 us supply ramp at typ, slow and fast, its phases
    stay in order in every period of its last 5 us and every line within -0.3 V .. VDD + 0.3 V
    (check_start.py --netlist extracted --cells pcg_q4_hv: 12 checks pass). The planted fault
    tests/cases/generator/q4_lead_on_lagging_line.toml applied to the EXTRACTED netlist (each CQk found
    there as the one cap_cmim whose top plate is PC(k+3), moved to PC(k+1)) locks the wrong way round: the
    order check fails at all 3 corners. A rewire that the extracted netlist cannot place (MN0B: four
    devices fit its model and port nets, tests/cases/generator/q4_extracted_ambiguous.toml) is refused
    with one line, exit 2. Six ngspice runs of 15 us, 3 at a time (the CPU seconds are returned): 906
    CPU-s and 313 s of wall time measured on the shared machine with the cell at 11a221c."""
    d = H.work("pcg_q4_extracted")
    cells, ext = os.path.join(d, "cells"), os.path.join(d, "extract")
    for c in ("pcg_q4_hv", "pcg_start"):
        H.etch("cell", c, "--out", cells, check=True)
    ex = H.extract(cells, ["pcg_q4_hv", "pcg_start"], ext)
    assert ex.returncode == 0, f"extraction check of pcg_q4_hv / pcg_start: {ex.stdout[-1500:]}{ex.stderr[-800:]}"
    good, cpu_good = start_cpu(ext, "--cells", "pcg_q4_hv")
    n = len(lines(good, "PASS"))
    assert good.returncode == 0 and n == 12 and not lines(good, "FAIL"), \
        f"extracted pcg_q4_hv: {n}/12 checks passed: {good.stdout[-2500:]}{good.stderr[-800:]}"
    rev, cpu_rev = start_cpu(ext, "--fault-file",
                             os.path.join(H.ROOT, "tests", "cases", "generator", "q4_lead_on_lagging_line.toml"))
    order = [l for l in lines(rev, "FAIL") if "pcg_q4_hv phase order" in l]
    assert rev.returncode == 1 and len(order) == 3, \
        f"extracted pcg_q4_hv with its lead capacitors on the lagging line must fail the order check at 3 corners " \
        f"({len(order)}): {rev.stdout[-1500:]}{rev.stderr[-500:]}"
    amb, _ = start_cpu(ext, "--fault-file", os.path.join(H.ROOT, "tests", "cases", "generator",
                                                       "q4_extracted_ambiguous.toml"))
    H.one_line(amb, "a rewire the extracted netlist cannot place", 2, "MN0B", "matches 4 devices")
    t = good.stdout.strip().splitlines()[-1].split(", ")[-1]
    return (f"extraction matches the CDL; extracted pcg_q4_hv: {n} checks pass ({t}, {cpu_good:.0f} CPU-s); "
            f"planted fault on the extracted netlist: order fails at 3/3 corners ({cpu_rev:.0f} CPU-s); "
            f"an ambiguous rewire refused (exit 2)")


def test_drv_hv_thick_oxide():
    """pcg_drv_hv passes the kit's LVS as sg13_hv devices; the same cell without its ThickGateOx
    (tests/cases/generator/drv_hv_thick_oxide_removed.toml) has sg13_lv devices and must not match."""
    d = H.work("drv_hv")
    case = os.path.join(H.ROOT, "tests", "cases", "generator", "drv_hv_thick_oxide_removed.toml")
    out = []
    for name, extra in (("good", []), ("no_tgo", ["--damage", case])):
        cd = os.path.join(d, name)
        H.etch("cell", "pcg_drv_hv", "--out", cd, *extra, check=True)
        v, _ = H.kit.lvs(os.path.join(cd, "pcg_drv_hv.gds"), os.path.join(cd, "pcg_drv_hv.cdl"), "pcg_drv_hv",
                         os.path.join(cd, "lvs"))
        out.append(v)
    assert out == ["match", "mismatch"], f"kit LVS: good {out[0]}, ThickGateOx removed {out[1]}"
    return "kit LVS: match; ThickGateOx removed: mismatch"


TESTS = [test_generator_startup_and_swing, test_generator_q4_extracted, test_drv_hv_thick_oxide]
