"""The power-clock generator of issue 13: start-up from a supply ramp, swing, and the thick-oxide
driver's devices as the kit's LVS sees them."""
import csv
import math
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


TRIM_CSV = os.path.join("reports", "generator-q4-trim.csv")
TRIM_POINT = "typ-paper-lb0.90-cp0"  # the condition the test simulates again (the grid's end)


def trim_gate(lags, tol=20.0):
    """The test's own verdict on one run: lags (every PC(k) -> PC(k+1) of the last 10 periods, None when
    the lines do not swing) all within 90 +- tol degrees."""
    return lags is not None and all(abs(x - 90) <= tol for x in lags)


def trim_bench(code_a, code_b, tstop_us, lbf=0.90):
    """An ngspice deck written here, not by flow/pcg's benches: pcg_q4_hv, pcg_start and one pcg_q4_trim
    per tank from their CDL (pcglib's CDL reader), two 2.2 mH inductors (tank B's lbf times tank A's) with
    the ESR of Q_L 40 at the tank's nominal frequency (tank B's scaled with sqrt(lbf), as the sweep's),
    the paper's load and 0.5 pF of pad per line, a 1 us ramp of VDD (typ) -> (the measured lags, the
    efficiency, the frequency). Measured here too: rising VDD/2 crossings of each line over the last 10
    periods of PC0."""
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "pcg"))
    import pcglib as P
    model, vdd, temp = P.ALL_CORNERS["typ"]
    L, ql, c_line = 2.2e-3, 40.0, 500e-15 + 500e-15
    f0 = 1 / (2 * math.pi * math.sqrt(L * c_line / 2))
    esr = 2 * math.pi * f0 * L / ql
    cells = ("pcg_q4_hv", "pcg_start", "pcg_q4_trim")
    subs = [P.subckt_text(c) for c in cells]
    top = [P.instance("pcg_q4_hv", "XQ", {"PC0": "a0", "PC1": "a1", "PC2": "a2", "PC3": "a3", "VDD": "vdd", "VSS": "0"}),
           P.instance("pcg_start", "XS", {"PH": "a0", "VDD": "vdd", "VSS": "0"})]
    for name, (pp, nn), code in (("XTA", ("a0", "a2"), code_a), ("XTB", ("a1", "a3"), code_b)):
        top.append(P.instance("pcg_q4_trim", name, {"P": pp, "N": nn, "VDD": "vdd", "VSS": "0"} |
                              {"T%d" % i: ("vdd" if code >> i & 1 else "0") for i in range(6)}))
    top += ["LA a0 ma %g" % L, "RA ma a2 %g" % esr, "LB a1 mb %g" % (L * lbf), "RB mb a3 %g" % (esr * math.sqrt(lbf))]
    for k in range(4):
        top += ["RL%d a%d 0 2e6" % (k, k), "CL%d a%d 0 500f" % (k, k), "CPAD%d a%d 0 0.5p" % (k, k)]
    deck = "\n".join(["* pcg_q4_hv + 2 pcg_q4_trim, tests/checks/generator.py", P.libs(model, subs), ".temp %g" % temp,
                      ".options method=gear", *subs, "VDD vdd 0 pwl(0 0 1u %g)" % vdd, *top, ".control",
                      "tran 1n %gu" % tstop_us, "wrdata out.dat v(a0) v(a1) v(a2) v(a3) i(VDD)", ".endc", ".end"])
    d, _ = P.run_deck(deck, keep=H.work("q4_trim_%d_%d_%d" % (code_a, code_b, tstop_us)))
    t, cols = P.read_wrdata(os.path.join(d, "out.dat"))
    v, i = cols[:4], cols[4]

    def rises(x):
        out = []
        for j in range(1, len(t)):
            if x[j - 1] < vdd / 2 <= x[j]:
                out.append(t[j - 1] + (vdd / 2 - x[j - 1]) / (x[j] - x[j - 1]) * (t[j] - t[j - 1]))
        return out
    r = [rises(x) for x in v]
    if min(len(x) for x in r) < 13 or min(max(x) - min(x) for x in v) < vdd / 2:
        return None, None, None
    t0, t1 = r[0][-11], r[0][-1]
    per = (t1 - t0) / 10
    lags = []
    for k in range(4):
        for a in (x for x in r[k] if t0 <= x <= t1 - per):
            nxt = [x for x in r[(k + 1) % 4] if x > a]
            if nxt:
                lags.append((nxt[0] - a) / per * 360)
    e_sup = e_load = 0.0
    for j in range(1, len(t)):
        if t0 <= t[j - 1] and t[j] <= t1:
            dt = t[j] - t[j - 1]
            e_sup += -vdd * (i[j] + i[j - 1]) / 2 * dt
            e_load += sum((x[j] ** 2 + x[j - 1] ** 2) / 2 / 2e6 for x in v) * dt
    return (min(lags), max(lags)), e_load / e_sup, 1 / per


def test_generator_q4_trim():
    """pcg_q4_hv with a pcg_q4_trim on each tank (issue 22), from the committed sweep
    reports/generator-q4-trim.csv (make q4-trim: the tester's search on every condition) and one
    condition simulated again on a bench written here. The CSV: every condition of the grid (LB/LA 0.90,
    0.95, 1.00, 1.05, 1.10 x CPAR 0, 2, 5 pF at typ; the four ends at slow and fast; the chain's unequal
    phases at slow) has its search rows; its verdict (order_ok20) is the gate applied to its lags; every
    condition whose search ended in a code has a final run; every condition without parallel capacitance
    passes (every lag within 90 +- 20 degrees at the code kept); at every end of the grid (LB/LA 0.90 and
    1.10, at least the six without CPAR) that holds, both planted faults fail: both codes stuck at 0 (the
    search's s = 0 run: the untrimmed cell) and tank B's code stuck at its top, 63; a condition that fails
    is named by reports/unmet.csv's row q4-catalogue-inductors (by its CPAR), and that row is there only
    while one fails. The gate: 69.5 and 110.5 degrees fail, 70.5 and 109.5 pass, a generator that does not
    swing fails. Again, here: typ, LB/LA 0.90, no CPAR, the committed code (40 us): every lag within
    90 +- 20, within 1.5 degrees of the CSV's lags, efficiency within 1 % of the CSV's; both codes at 0
    (the untrimmed cell, 20 us): fails. Two ngspice runs: 7.0 CPU-min measured (418 s wall, 2 jobs)."""
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "pcg"))
    import trim_q4 as T
    for lo, hi, want in ((70.5, 109.5, True), (69.5, 100.0, False), (80.0, 110.5, False), (90.0, 90.0, True)):
        assert T.gate(True, lo, hi) is want and trim_gate((lo, hi)) is want, (lo, hi, want)
    assert not T.gate(False, 90.0, 90.0) and not trim_gate(None)
    rows = list(csv.DictReader(open(os.path.join(H.ROOT, TRIM_CSV))))
    by = {}
    for r in rows:
        by.setdefault(r["point"], []).append(r)
        if r["osc"] == "1":
            lo, hi = map(float, r["lag_deg"].split(".."))
            assert int(r["order_ok20"]) == T.gate(True, lo, hi), f"{r['id']}: order_ok20 is not the gate of {r['lag_deg']}"
        else:
            assert r["order_ok20"] == "0", f"{r['id']}: passes without oscillating"
    grid = [p["point"] for p in T.grid()]
    assert sorted(by) == sorted(grid), f"conditions in the CSV {sorted(set(by) ^ set(grid))} differ from the grid"
    failed, faults = [], 0
    for name in grid:
        rs = by[name]
        assert any(r["role"] == "search" for r in rs), f"{name}: no search"
        fin = [r for r in rs if r["role"] == "final"]
        ok = len(fin) == 1 and fin[0]["order_ok20"] == "1"
        if not ok:
            failed.append(name)
        if ok and ("-lb0.90-" in name or "-lb1.10-" in name) and "-paper-" in name:
            # planted faults at an end that holds: both codes stuck at 0 (the search's s = 0 run, the
            # untrimmed cell) and tank B's code stuck at 63 must each fail the gate
            z = [r for r in rs if r["role"] == "search" and r["s"] == "0"]
            st = [r for r in rs if r["role"] == "stuck63"]
            assert len(z) == 1 and len(st) == 1, f"{name}: {len(z)} runs at s = 0, {len(st)} stuck at 63"
            for r in z + st:
                assert r["order_ok20"] == "0", f"planted fault {r['id']} passes the gate: {r['lag_deg']}"
                faults += 1
        if name.endswith("-cp0"):
            assert ok, f"{name}: without parallel capacitance the trimmed generator must hold every lag within " \
                       f"90 +- 20 deg: {[(r['role'], r['s'], r['lag_deg']) for r in rs]}"
    ends = [n for n in grid if ("-lb0.90-" in n or "-lb1.10-" in n) and "-paper-" in n and n not in failed]
    assert faults == 2 * len(ends) and len(ends) >= 6, f"{faults} planted-fault rows for {len(ends)} ends that hold"
    unmet = {r["key"]: r for r in csv.DictReader(open(os.path.join(H.ROOT, "reports", "unmet.csv")))}
    row = unmet.get("q4-catalogue-inductors")
    if failed:
        assert row, f"{len(failed)} conditions fail ({failed}) and reports/unmet.csv has no q4-catalogue-inductors row"
        for cp in sorted({n.split("-cp")[1] for n in failed}):
            assert "%s pF" % cp in row["measured"], f"unmet row does not name the failing CPAR {cp} pF: {row['measured']}"
    else:
        assert not row, "every condition passes: the q4-catalogue-inductors row must go"
    fin = [r for r in by[TRIM_POINT] if r["role"] == "final"][0]
    lags, eff, f = trim_bench(int(fin["code_a"]), int(fin["code_b"]), 40)
    assert trim_gate(lags), f"{TRIM_POINT} at codes {fin['code_a']}/{fin['code_b']}: lags {lags}"
    lo, hi = map(float, fin["lag_deg"].split(".."))
    assert abs(lags[0] - lo) <= 1.5 and abs(lags[1] - hi) <= 1.5, f"lags {lags} against the CSV's {fin['lag_deg']}"
    assert abs(100 * eff / float(fin["eff_pct"]) - 1) <= 0.01, f"efficiency {100 * eff:.2f} % against {fin['eff_pct']} %"
    bad, _, _ = trim_bench(0, 0, 20)
    assert not trim_gate(bad), f"{TRIM_POINT} untrimmed (codes 0/0) passes the gate: lags {bad}"
    return (f"{len(grid)} conditions, {len(grid) - len(failed)} hold 90 +- 20 deg ({len(failed)} fail: "
            f"{', '.join(failed) or 'none'}); {faults} planted faults fail; {TRIM_POINT} again: lags "
            f"{lags[0]:.1f}..{lags[1]:.1f} deg, {100 * eff:.2f} % (CSV {fin['lag_deg']}, {fin['eff_pct']} %); "
            f"untrimmed: {'no swing' if bad is None else '%.1f..%.1f deg' % bad}")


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


TESTS = [test_generator_startup_and_swing, test_generator_q4_extracted, test_generator_q4_trim, test_drv_hv_thick_oxide]
