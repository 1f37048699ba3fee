#!/usr/bin/env python3
"""End-to-end tests of etchphase against the kit's own checkers (run by `make test`).

Every check that passes good input is also run on damaged input (recipes in tests/cases/) and
must fail there. Kit runs go in parallel across cores. Run with $PYTHON_EXE (klayout module).

  flow_tests.py [--bin target/release/etchphase] [--work build/test] [-k NAME]

At the end: every test's time, longest first, the wall time and the CPU time of the harness and its
children (also in WORK/times.txt), then the closing line `N passed, N failed, S s`, always the last.
A -k that names no test: exit 2.
"""
import argparse
import concurrent.futures as cf
import csv
import filecmp
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib

sys.dont_write_bytecode = True  # no __pycache__ under tests/ (its helpers and checks are imported from here)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402
import signoff  # noqa: E402

A = None  # parsed arguments


def CELLS_ALL():
    p = etch("cell", "--list", check=True)
    return [l.split()[0] for l in p.stdout.splitlines() if l.strip()]


def etch(*args, env=None, check=False, cwd=None):
    e = dict(os.environ)
    e.pop("SOURCE_DATE_EPOCH", None)
    if env:
        e.update(env)
    p = subprocess.run([A.bin, *args], capture_output=True, text=True, env=e, cwd=cwd)
    if check and p.returncode != 0:
        raise AssertionError(f"etchphase {' '.join(args)} exited {p.returncode}: {p.stderr}")
    return p


def run_cpu(args, env=None):
    """Run args to the end -> (CompletedProcess with text stdout/stderr, CPU seconds of the child: its
    own user + system time, read with wait4; CI runs many tests at once, so the wall clock measures
    the machine's load, not the program)."""
    with tempfile.TemporaryFile("w+") as fo, tempfile.TemporaryFile("w+") as fe:
        p = subprocess.Popen(args, stdout=fo, stderr=fe, env=env)
        _, status, ru = os.wait4(p.pid, 0)  # reaped here, with the child's own resource usage
        fo.seek(0)
        fe.seek(0)
        done = subprocess.CompletedProcess(args, os.waitstatus_to_exitcode(status), fo.read(), fe.read())
    return done, ru.ru_utime + ru.ru_stime


def run_cmd(args, cwd=None, env=None, timeout=1800):  # a hang guard only (CI runs many tests at once)
    """Run a command with the environment plus `env` (SOURCE_DATE_EPOCH removed); output captured."""
    e = dict(os.environ)
    e.pop("SOURCE_DATE_EPOCH", None)
    e.update(env or {})
    return subprocess.run(args, cwd=cwd, env=e, capture_output=True, text=True, timeout=timeout)


def one_line(p, what, code=2, *needles):
    """Exit `code`, exactly one line on stderr, no panic or traceback, each needle in that line."""
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert p.returncode == code, f"{what}: exit {p.returncode} (want {code}): {p.stderr[-600:]}"
    assert len(lines) == 1, f"{what}: {len(lines)} lines on stderr: {p.stderr[-600:]}"
    assert "panicked" not in p.stderr and "Traceback" not in p.stderr, f"{what}: {p.stderr[-600:]}"
    for n in needles:
        assert n in lines[0], f"{what}: {n!r} not in {lines[0]!r}"
    return lines[0]


def snapshot(d):
    """{relative path: bytes} of every file under d."""
    out = {}
    for root, _, files in os.walk(d):
        for f in files:
            p = os.path.join(root, f)
            with open(p, "rb") as fh:
                out[os.path.relpath(p, d)] = fh.read()
    return out


# The user's calls exactly as the brief writes them (issue 20). The tests run each so, with a fresh
# folder as the working directory (build/, build/chain, build/chip, build/char, lib/char land there).
CALLS = {
    "cell": "etchphase cell pfal_buf_x1 --out build/",
    "array": "etchphase array --all --abut 4x3",
    "chain": "etchphase chain --stages 32 --phases 4",
    "chip": "etchphase chip --pads --seal",
    "char": "etchphase char --corner typ,slow",
}


def call(name, cwd, check=True):
    """Run CALLS[name] as written (etchphase being --bin) in the folder cwd."""
    args = CALLS[name].split()
    assert args[0] == "etchphase", CALLS[name]
    return etch(*args[1:], check=check, cwd=cwd)


def work(name):
    d = os.path.join(A.work, name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    return d


# ---------------------------------------------------------------- tests

def test_gds_is_deterministic():
    """Same input, same bytes; SOURCE_DATE_EPOCH changes the dates (so the compare can fail)."""
    a, b, c = work("det_a"), work("det_b"), work("det_c")
    for d in (a, b):
        etch("cell", "pfal_buf_x1", "--out", d, check=True)
    etch("cell", "pfal_buf_x1", "--out", c, env={"SOURCE_DATE_EPOCH": "1700000000"}, check=True)
    fa, fb, fc = (os.path.join(d, "pfal_buf_x1.gds") for d in (a, b, c))
    assert filecmp.cmp(fa, fb, shallow=False), "two runs gave different GDS bytes"
    assert not filecmp.cmp(fa, fc, shallow=False), "the byte compare cannot tell different files apart"
    return "byte-identical"


def test_extraction_is_deterministic():
    """Two Magic extractions of the same GDS give the same netlist bytes (flow/extract writes the
    capacitors in a canonical order: Magic shuffles them, and ngspice's last digit follows the
    order); the byte compare tells a netlist with two capacitor lines exchanged apart."""
    d = work("det_extract")
    cells = ["pfal_maj3_x1", "ecrl_xor3_x1", "if_sync"]
    etch("cell", "--all", "--out", os.path.join(d, "cells"), check=True)
    for k in ("a", "b"):
        r = extract(os.path.join(d, "cells"), cells, os.path.join(d, k), check=False)
        assert r.returncode == 0, f"extraction {k}: {r.stderr[-600:]}"
    for c in cells:
        fa, fb = (os.path.join(d, k, c + ".spice") for k in ("a", "b"))
        assert filecmp.cmp(fa, fb, shallow=False), f"{c}: two extractions gave different netlists"
    lines = open(fa).read().splitlines(True)
    caps = [i for i, l in enumerate(lines) if l.startswith("C")]
    lines[caps[0]], lines[caps[1]] = lines[caps[1]], lines[caps[0]]
    fc = os.path.join(d, "swapped.spice")
    with open(fc, "w") as f:
        f.writelines(lines)
    assert not filecmp.cmp(fa, fc, shallow=False), "the byte compare cannot tell a reordered netlist apart"
    return f"{len(cells)} cells extracted twice, byte-identical"


def test_cli_errors():
    """Unknown cell, bad option, unwritable folder: one line on stderr, exit 2, no file left."""
    d = work("cli")
    cases = [
        ("cell", "no_such_cell", "--out", d),
        ("cell", "pfal_buf_x1", "--no-such-option"),
        ("cell", "pfal_buf_x1", "--out", "/proc/etchphase-cannot-write-here"),
    ]
    blocker = os.path.join(d, "a_file")
    open(blocker, "w").close()
    cases.append(("cell", "pfal_buf_x1", "--out", os.path.join(blocker, "sub")))
    for c in cases:
        p = etch(*c)
        lines = [l for l in p.stderr.splitlines() if l.strip()]
        assert p.returncode == 2, f"{c}: exit {p.returncode}"
        assert len(lines) == 1 and "error" in lines[0], f"{c}: stderr {p.stderr!r}"
        assert "panicked" not in p.stderr
    assert os.listdir(d) == ["a_file"], f"files left behind: {os.listdir(d)}"
    # The good call works in the same folder (so the failures above are about the input).
    etch("cell", "pfal_buf_x1", "--out", d, check=True)
    return f"{len(cases)} bad calls rejected"


def test_signoff_all():
    """Kit DRC (0 violations) and LVS (match) of every cell in its context, and DRC of the
    abutment array holding every ordered pair of cells as neighbours. The user's `etchphase array
    --all --abut 4x3` (run as written in a fresh folder) writes that very array: the same bytes (a
    4x2 array is told apart). The report the run writes equals the committed reports/signoff.md row
    for row (not the date nor the seconds: flow/signoff/signoff.py report_diff); each planted report
    change of tests/cases/signoff_report/*.toml applied to a copy of the committed one is told apart
    as its expect says."""
    d = work("signoff")
    p = etch("signoff-set", "--out", d)
    assert p.returncode == 0, f"own checker or generator failed: {p.stderr[-2000:]}"
    # every double-height cell of `etchphase cell --list` but adb_tap, in every ordered pair
    dh = [l.split()[0] for l in etch("cell", "--list", check=True).stdout.splitlines()
          if len(l.split()) > 1 and l.split()[1] in ("PFAL", "PFAL2", "ECRL", "2N-2N2P", "physical")]
    n = len(dh) - 1
    assert f"{n * n}/{n * n} ordered left-right pairs of the {n} non-tap cells" in p.stdout, p.stdout
    ca = work("call_array")
    call("array", ca)
    arr = os.path.join(ca, "build", "adb_array.gds")
    assert filecmp.cmp(arr, os.path.join(d, "adb_array.gds"), shallow=False), \
        f"{CALLS['array']} wrote another array than the signed-off one"
    etch("array", "--all", "--abut", "4x2", "--out", os.path.join(ca, "planted_4x2"), check=True)
    assert not filecmp.cmp(arr, os.path.join(ca, "planted_4x2", "adb_array.gds"), shallow=False), \
        "the byte compare cannot tell a 4x2 array from the 4x3 one"
    report = os.path.join(d, "report.md")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "signoff", "signoff.py"), "--what", "both",
                        "--dir", d, "--jobs", str(A.jobs), "--report", report],
                       capture_output=True, text=True)
    with open(os.path.join(d, "results.json")) as f:
        res = json.load(f)
    with open(os.path.join(d, "targets.json")) as f:
        targets = json.load(f)["targets"]
    bad = []
    for t in targets:
        got = res.get(t["top"], {})
        if t["drc"] and got.get("drc", {}).get("violations") != 0:
            bad.append(f"{t['top']}: DRC {got.get('drc')}")
        if t["lvs"] and got.get("lvs", {}).get("lvs") != "match":
            bad.append(f"{t['top']}: LVS {got.get('lvs')}")
    assert not bad and r.returncode == 0, "; ".join(bad) or r.stdout[-1500:]
    with open(report) as f, open(os.path.join(ROOT, "reports", "signoff.md")) as g:
        new, committed = f.read(), g.read()
    stale = signoff.report_diff(new, committed)
    assert not stale, f"reports/signoff.md is stale: run make signoff and commit ({len(stale)} rows differ: " \
                      + "; ".join(stale[:6]) + ")"
    recipes = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "signoff_report", "*.toml")))
    assert len(recipes) >= 2, f"planted report changes missing: {recipes}"
    caught = []
    for rec in recipes:
        with open(rec, "rb") as f:
            c = tomllib.load(f)
        got = signoff.report_diff(plant_report(committed, c["cell"], c["column"], c["value"]), committed)
        want = [c["cell"]] if c["expect"] == "differs" else []
        assert [x.split(":")[0] for x in got] == want, f"{os.path.basename(rec)}: expected {c['expect']}, got {got}"
        caught.append(f"{os.path.basename(rec)[:-5]} {c['expect']}")
    return f"{len(targets)} targets clean ({r.stdout.strip().splitlines()[-1]}); array call: same bytes; " \
           f"report equals reports/signoff.md; planted: " + ", ".join(caught)


def plant_report(text, cell, column, value):
    """The report's text with the field `column` of `cell`'s table row set to `value`."""
    lines = text.splitlines(True)
    head = next(l for l in lines if l.startswith("| cell |"))
    k = [x.strip() for x in head.strip().strip("|").split("|")].index(column)
    for i, l in enumerate(lines):
        f = l.rstrip("\n").strip("|").split("|")
        if l.startswith("| ") and f[0].strip() == cell:
            assert f[k].strip() != value, f"{cell} {column} is already {value}"
            f[k] = f" {value} "
            lines[i] = "|" + "|".join(f) + "|\n"
            return "".join(lines)
    raise AssertionError(f"no row of {cell} in the report")


def run_recipe(path):
    """Build the recipe's cell in its context with the damage, run what [expect] names."""
    with open(path, "rb") as f:
        rec = tomllib.load(f)
    cell, exp = rec["cell"], rec["expect"]
    d = work("f_" + os.path.basename(path)[:-5])
    top = f"tap_{cell}"
    p = etch("row", "--cells", f"adb_tap,{cell},adb_tap", "--name", top, "--out", d, "--damage", path)
    assert p.returncode in (0, 1), f"could not build the damaged copy: {p.stderr}"
    gds = os.path.join(d, top + ".gds")
    got = []
    if "own_drc" in exp:
        assert p.returncode == 1 and exp["own_drc"] in p.stderr, f"own checker missed {exp['own_drc']}: {p.stderr}"
        got.append(f"own {exp['own_drc']}")
    if "kit_drc" in exp:
        counts, _ = kit.drc(gds, top, os.path.join(d, "drc"))
        assert counts.get(exp["kit_drc"], 0) >= 1, f"kit DRC missed {exp['kit_drc']}: {dict(counts)}"
        got.append(f"kit {dict(counts)}")
    if "lvs" in exp:
        v, _ = kit.lvs(gds, os.path.join(d, top + ".cdl"), top, os.path.join(d, "lvs"))
        assert v == exp["lvs"], f"kit LVS said {v}, expected {exp['lvs']}"
        got.append(f"LVS {v}")
    if "dc" in exp:
        # The cell alone, damaged, extracted with Magic, through the DC test of cells without logic.
        dc_dir = os.path.join(d, "dc")
        etch("cell", cell, "--out", dc_dir, "--damage", path, check=True)
        ex = extract(dc_dir, [cell], os.path.join(dc_dir, "extract"), check=False)
        assert ex.returncode == 0, ex.stderr[-800:]
        r = dc_physical(["--corner", "typ,slow", "--cells", cell, "--extract-dir", os.path.join(dc_dir, "extract"),
                         "--out", os.path.join(dc_dir, "run")])
        assert r.returncode == 1 and "DC FAIL" in r.stderr and exp["dc"] in r.stderr, \
            f"DC test missed the {exp['dc']} fault: {r.stdout[-600:]}{r.stderr[-600:]}"
        got.append(f"DC {exp['dc']} caught")
    return f"{os.path.basename(path)}: " + ", ".join(got)


def test_planted_faults():
    """Every recipe in tests/cases/ is caught as its [expect] says (the same cells undamaged are
    clean in test_signoff_all)."""
    recipes = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "*.toml")))
    assert len(recipes) >= 6, recipes
    with cf.ThreadPoolExecutor(len(recipes)) as ex:
        futs = [ex.submit(run_recipe, r) for r in recipes]
    out, errs = [], []
    for f in futs:
        try:
            out.append(f.result())
        except AssertionError as e:
            errs.append(str(e))
    assert not errs, "; ".join(errs)
    return "; ".join(out)


def extract(gds_dir, cells, out, check=True):
    args = [sys.executable, os.path.join(ROOT, "flow", "extract", "extract.py"), "--gds-dir", gds_dir,
            "--cells", ",".join(cells), "--out", out]
    if check:
        args.append("--check")
    return subprocess.run(args, capture_output=True, text=True)


def dc_physical(args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "char", "dc_physical.py"), *args],
                          capture_output=True, text=True)


def char(args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "char", "char.py"), *args],
                          capture_output=True, text=True)


def test_extraction_and_function():
    """Every cell extracted with Magic matches its hand-written CDL; every logic cell after
    extraction gives, at typ and slow over all input combinations, the same output stream cycle by
    cycle as its Verilog model (regenerated here from cdl/functions.json) on the same input streams
    (the functional check); the planted layout faults, extracted and simulated, fail it, and so does
    a Verilog model with a wrong function (make_verilog.py --fault: pfal_mux2_x1 select and data
    swapped) against the good extraction."""
    d = work("post")
    etch("cell", "--all", "--out", os.path.join(d, "cells"), check=True)
    ex = extract(os.path.join(d, "cells"), CELLS_ALL(), os.path.join(d, "extract"))
    assert ex.returncode == 0, f"extraction check: {ex.stdout[-1500:]}{ex.stderr[-1500:]}"
    mv = os.path.join(ROOT, "flow", "verilog", "make_verilog.py")
    model, wrong = os.path.join(d, "verilog", "good.v"), os.path.join(d, "verilog", "wrong_mux2.v")
    for args in (["--out", model], ["--out", wrong, "--fault", "mux2-select-data"]):
        g = subprocess.run([sys.executable, mv, *args], capture_output=True, text=True)
        assert g.returncode == 0, f"make_verilog {args}: {g.stderr[-500:]}"
    logic = [l.split()[0] for l in etch("cell", "--list", check=True).stdout.splitlines()
             if len(l.split()) > 1 and l.split()[1] in ("PFAL", "ECRL", "2N-2N2P")]
    fn = char(["--corner", "typ,slow", "--functional", "--cells", ",".join(logic), "--extract-dir",
               os.path.join(d, "extract"), "--out", os.path.join(d, "char"), "--verilog", model])
    assert fn.returncode == 0, f"functional check: {fn.stderr[-2000:]}"
    # the comparison ran: both streams, every cycle, every logic cell, at both corners
    compared = 0
    for corner in ("typ", "slow"):
        with open(os.path.join(d, "char", corner + ".json")) as f:
            rows = json.load(f)["rows"]
        for r in rows:
            st = r.get("streams", {})
            ng, vl = st.get("ngspice", "").split(), st.get("verilog", "").split()
            assert ng and ng == vl, f"{r['cell']} {corner}: streams not compared or differ: {st}"
            compared += len(ng)
        assert len(rows) == len(set(r["cell"] for r in rows)) == len(logic) >= 21, \
            f"{corner}: {len(rows)} cells checked of {len(logic)}"
    bad = char(["--corner", "typ,slow", "--functional", "--cells", "pfal_mux2_x1", "--extract-dir",
                os.path.join(d, "extract"), "--out", os.path.join(d, "char_wrong_model"), "--verilog", wrong])
    fails = [l for l in bad.stderr.splitlines() if l.startswith("FUNCTIONAL FAIL pfal_mux2_x1")]
    assert bad.returncode == 1 and {"typ", "slow"} <= {l.split()[3] for l in fails}, \
        f"wrong Verilog model not caught: {bad.stdout[-500:]}{bad.stderr[-500:]}"
    caught = [f"wrong mux2 model: {len(fails)} differing cycles at typ+slow"]
    # The cells without logic: the DC test (leakage, decap capacitance) at every corner, and the
    # same numbers as the committed lib/char/physical.csv. Its damaged inputs: tests/cases/decap_*.
    table = os.path.join(d, "physical.csv")
    dc = dc_physical(["--corner", "typ,slow,fast,sf,fs", "--extract-dir", os.path.join(d, "extract"),
                      "--out", os.path.join(d, "dc"), "--table", table])
    assert dc.returncode == 0, f"DC test of the cells without logic: {dc.stdout[-1000:]}{dc.stderr[-1000:]}"
    with open(table) as f, open(os.path.join(ROOT, "lib", "char", "physical.csv")) as g:
        assert f.read() == g.read(), "lib/char/physical.csv differs from its regeneration: run make char and commit it"
    for rec, cell in (("mux2_s_a_swapped.toml", "pfal_mux2_x1"), ("buf_pmos_drain_contacts_removed.toml", "pfal_buf_x1")):
        dd = os.path.join(d, "f_" + cell)
        etch("cell", cell, "--out", dd, "--damage", os.path.join(ROOT, "tests", "cases", rec))
        exd = extract(dd, [cell], os.path.join(dd, "extract"), check=False)
        assert exd.returncode == 0, exd.stderr
        # The damaged cell's bench uses the good buffers around it.
        for f in glob.glob(os.path.join(d, "extract", "*_buf_x1.*")):
            if not os.path.exists(os.path.join(dd, "extract", os.path.basename(f))):
                shutil.copy(f, os.path.join(dd, "extract"))
        bad = char(["--corner", "typ", "--functional", "--cells", cell, "--extract-dir", os.path.join(dd, "extract"),
                    "--out", os.path.join(dd, "char"), "--verilog", model])
        assert bad.returncode == 1 and "FUNCTIONAL FAIL" in bad.stderr, f"{rec} not caught: {bad.stdout[-500:]}"
        caught.append(f"{rec}: {bad.stderr.count('FUNCTIONAL FAIL')} wrong cycles")
    return f"{fn.stdout.strip().splitlines()[-1]} ({compared} cycles vs the Verilog model); DC {dc.stdout.strip().splitlines()[-1]}; " + "; ".join(caught)


def test_char_reproduces_table():
    """Regeneration for real (issue 15) through the user's call as written (issue 20): `etchphase
    char --corner typ,slow` in a fresh folder generates and extracts every adiabatic cell of
    `etchphase cell --list` into its build/extract, characterises them at typ and slow and writes
    its lib/char/typ.csv and slow.csv there (paths are the caller's; the committed tables keep their
    bytes), and those give lib/char/typ.csv and slow.csv field for field as printed (char's
    rounding; the committed tables come from another run, so this is also the check that char is
    deterministic). Energy per cycle at typ rises with frequency for every cell. Each planted table
    damage of tests/cases/char/*.toml, applied to a copy here, fails the compare
    (flow/check/char_tables.py); its independent re-simulation: tests/checks/adiabatic_regen.py.
    Convergence: CONV_CELLS at typ with reltol and the largest step halved move energy and delay by
    under 1 %, and at ngspice's default tolerances they do not pass (converged() below)."""
    sys.path.insert(0, os.path.join(ROOT, "flow", "check"))
    import char_tables
    d = work("rechar")
    fams = {"PFAL", "ECRL", "2N-2N2P"}
    cells = [l.split()[0] for l in etch("cell", "--list", check=True).stdout.splitlines()
             if len(l.split()) > 1 and l.split()[1] in fams]
    assert len(cells) >= 10, f"adiabatic cells of etchphase cell --list: {cells}"
    ref = os.path.join(ROOT, "lib", "char")
    committed = {c: open(os.path.join(ref, c + ".csv"), "rb").read() for c in ("typ", "slow")}
    t = time.time()
    r = call("char", d, check=False)
    secs = time.time() - t
    assert r.returncode == 0, f"{CALLS['char']} exited {r.returncode}: {r.stderr[-1000:]}"
    assert all(open(os.path.join(ref, c + ".csv"), "rb").read() == b for c, b in committed.items()), \
        f"{CALLS['char']} run in {d} rewrote the committed lib/char"
    table = os.path.join(d, "lib", "char")
    diffs, n = char_tables.compare(table, ref, ["typ", "slow"])
    assert n > 0 and not diffs, f"{len(diffs)} of {n} fields differ from lib/char (run make char and commit, " \
                                f"or find the change): " + "; ".join(diffs[:12])
    _, rows = char_tables.read(os.path.join(table, "typ.csv"))
    assert {x["cell"] for x in rows} == set(cells), f"cells characterised: {sorted({x['cell'] for x in rows})}"
    for c in cells:
        e = [float(x["energy_fj"]) for x in sorted((x for x in rows if x["cell"] == c and x["load_ff"] == "0"),
                                                   key=lambda x: float(x["freq_mhz"]))]
        assert len(e) >= 2 and all(a < b for a, b in zip(e, e[1:])), f"{c} typ: energy per cycle vs frequency {e}"
    conv = converged(os.path.join(d, "build"), rows)
    recipes = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "char", "*.toml")))
    assert len(recipes) >= 2, f"planted table damage missing: {recipes}"
    caught = []
    for rec in recipes:
        name = os.path.basename(rec)[:-5]
        made = char_tables.damage(rec, ref, os.path.join(d, "damaged", name))
        bad, _ = char_tables.compare(table, os.path.join(d, "damaged", name), ["typ", "slow"])
        assert made and len(bad) == len(made), f"{name}: {len(made)} planted changes, {len(bad)} found: {bad}"
        caught.append(f"{name}: {len(bad)}/{len(made)} caught")
    return f"{len(cells)} cells, {n} fields at typ+slow equal to lib/char ({CALLS['char']}: {secs:.0f} s); {conv}; " \
           + "; ".join(caught)


# The convergence check of the tables (bench.TOLERANCES): these cells (the smallest energy of each
# family and the largest cell) at typ and every frequency, re-run with reltol and the largest step
# halved, must move energy and delay by under 1 %; the same cells at ngspice's default tolerances
# must not pass it (pfal_buf_x1 at 1 MHz: 1.8 % off), or the check could not fail.
CONV_CELLS = ["pfal_buf_x1", "ecrl_buf_x1", "n2n2p_buf_x1", "pfal_xor3_x1"]
CONV_LIMIT = 0.01


def converged(d, rows):
    def moved(tol):
        r = char(["--corner", "typ", "--cells", ",".join(CONV_CELLS), "--tolerances", tol,
                  "--extract-dir", os.path.join(d, "extract"), "--out", os.path.join(d, "char_" + tol)])
        assert r.returncode == 0, f"char.py --tolerances {tol} exited {r.returncode}: {r.stderr[-800:]}"
        with open(os.path.join(d, "char_" + tol, "typ.json")) as f:
            got = {(x["cell"], float(x["freq_mhz"]), int(x["load_ff"])): x for x in json.load(f)["rows"]}
        worst = (0.0, "")
        for t in rows:
            k = (t["cell"], float(t["freq_mhz"]), int(t["load_ff"]))
            if t["cell"] not in CONV_CELLS:
                continue
            assert k in got, f"--tolerances {tol}: no row {k}"
            for col in ("energy_fj", "delay_eh_ns"):
                m = abs(float(got[k][col]) / float(t[col]) - 1)
                worst = max(worst, (m, f"{k[0]} {k[1]:g} MHz {k[2]} fF {col}"))
        return worst
    half = moved("half")
    assert half[0] < CONV_LIMIT, f"not converged: reltol and step halved move {half[1]} by {100 * half[0]:.2f} %"
    dflt = moved("default")
    assert dflt[0] >= CONV_LIMIT, f"ngspice's default tolerances move nothing by 1 % ({100 * dflt[0]:.2f} %): the check cannot fail"
    return (f"halved tolerances move {100 * half[0]:.3f} % at most ({half[1]}); ngspice defaults {100 * dflt[0]:.2f} % "
            f"({dflt[1]}, caught)")


def test_verilog_models():
    """The Verilog library, regenerated into a fresh folder (nothing committed is rewritten): the
    same bytes as the committed lib/verilog/etchphase_adiabatic.v, compiles warning-free, passes its
    testbench (expected values from cdl/functions.json) and fails it with each planted fault
    (flow/verilog/run.sh). A damaged characterisation table (tests/cases/verilog_bad_tables.csv: a
    nan or empty delay, a row, a column or a file removed) is refused: exit 2, one line naming the
    cell, the column and the file, and no library written."""
    d = work("verilog")
    r = subprocess.run([os.path.join(ROOT, "flow", "verilog", "run.sh"), os.path.join(d, "lib")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "run.sh: OK" in r.stdout, r.stdout[-1500:] + r.stderr[-500:]
    with open(os.path.join(d, "lib", "etchphase_adiabatic.v"), "rb") as f, \
            open(os.path.join(ROOT, "lib", "verilog", "etchphase_adiabatic.v"), "rb") as g:
        assert f.read() == g.read(), "lib/verilog/etchphase_adiabatic.v is stale: run make verilog and commit it"
    with open(os.path.join(ROOT, "tests", "cases", "verilog_bad_tables.csv"), newline="") as f:
        cases = list(csv.DictReader(f))
    assert cases, "tests/cases/verilog_bad_tables.csv has no cases"
    for c in cases:
        root = os.path.join(d, "bad_" + c["case"])
        os.makedirs(root)
        os.symlink(os.path.join(ROOT, "cdl"), os.path.join(root, "cdl"))
        shutil.copytree(os.path.join(ROOT, "lib", "char"), os.path.join(root, "lib", "char"))
        path = os.path.join(root, "lib", "char", c["file"])
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        cols = list(rows[0])
        point = [x for x in rows if x["cell"] == c["cell"] and float(x["freq_mhz"]) == 10 and float(x["load_ff"]) == 0]
        if c["action"] == "remove-file":
            os.remove(path)
        else:
            if c["action"] == "remove-column":
                cols.remove(c["column"])
            elif c["action"] == "remove-row":
                assert len(point) == 1, f"{c['case']}: no 10 MHz row of {c['cell']} in {path}"
                rows.remove(point[0])
            else:
                assert len(point) == 1, f"{c['case']}: no 10 MHz row of {c['cell']} in {path}"
                point[0][c["column"]] = c["action"]
            with open(path, "w", newline="") as f:
                w = csv.DictWriter(f, cols, extrasaction="ignore")
                w.writeheader()
                w.writerows(rows)
        out = os.path.join(root, "out.v")
        b = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "verilog", "make_verilog.py"), "--root", root,
                            "--out", out], capture_output=True, text=True)
        lines = b.stderr.strip().splitlines()
        assert b.returncode == 2 and len(lines) == 1 and not os.path.exists(out), \
            f"{c['case']}: make_verilog exit {b.returncode}, stderr {b.stderr[-500:]!r}, wrote {os.path.exists(out)}"
        for word in (c["expect_cell"], c["column"], path):
            assert word in lines[0], f"{c['case']}: {lines[0]!r} does not name {word}"
    return r.stdout.strip().splitlines()[-2] + f"; {len(cases)} damaged tables refused"


def test_pcg_ring():
    """The four-phase generator ring (cdl/pcg_*.cdl) starts, its phases are in quarter-period
    order and the clamps meet their DC limits; each planted fault (inductor removed, two phases
    swapped, probes swapped, weak clamps) fails the check (flow/pcg/check_ring.py)."""
    script = os.path.join(ROOT, "flow", "pcg", "check_ring.py")
    good = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert good.returncode == 0, good.stdout[-1500:] + good.stderr[-500:]
    caught = []
    for fault in ("noL", "swap", "probes", "weakclamp"):
        bad = subprocess.run([sys.executable, script, "--fault", fault], capture_output=True, text=True)
        assert bad.returncode == 1, f"fault {fault} not caught: {bad.stdout[-800:]}"
        caught.append(fault)
    eq = subprocess.run([A.bin, "pcg", "eq2"], capture_output=True, text=True)
    assert eq.returncode == 0 and "f0 full form" in eq.stdout, eq.stdout + eq.stderr
    return f"ring checks pass; faults caught: {', '.join(caught)}"


def test_chain8():
    """The 8-stage chain end to end: construction, OpenROAD routes its data nets without a
    violation, the merged GDS is clean in the kit's DRC and matches its CDL (written from the
    chain's description) in the kit's LVS."""
    d = work("chain8")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "chain", "run.py"), "--stages", "8", "--out", d,
                        "--bin", A.bin], capture_output=True, text=True)
    with open(os.path.join(d, "summary.json")) as f:
        s = json.load(f)
    assert r.returncode == 0 and s["route_violations"] == 0 and s["drc_violations"] == 0 and s["lvs"] == "match", \
        r.stdout[-1500:] + r.stderr[-500:]
    # The block's LEF: its pins on the merged GDS's pins (run.py), and OpenROAD reads it as a macro
    # of the chain's size with the chain's ports.
    assert s["lef"]["lef_vs_gds"] == "ok", s["lef"]
    tech = os.path.join(kit.KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    tcl = os.path.join(d, "read_block_lef.tcl")
    with open(tcl, "w") as f:
        f.write(f"""read_lef {tech}
read_lef {os.path.join(d, 'chain8.lef')}
set m [[ord::get_db] findMaster chain8]
puts "BLOCK [$m getWidth] [$m getHeight] [lsort [lmap t [$m getMTerms] {{$t getName}}]]"
""")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, timeout=120)
    with open(os.path.join(d, "chain8.v")) as f:
        ports = sorted(re.search(r"module chain8 \(([^)]*)\)", f.read()).group(1).replace(" ", "").split(","))
    w, h = (round(x * 1000) for x in s["lef"]["size_um"])
    assert f"BLOCK {w} {h} {' '.join(ports)}" in p.stdout, p.stdout[-600:] + p.stderr[-300:]
    return f"route 0 violations, DRC 0, LVS match, block LEF {w / 1000} x {h / 1000} um on its GDS pins, {s['total_s']} s"


def test_chain8_system():
    """The routed 8-stage chain, extracted, with its shipped generator (pcg_drv_hv, pcg_clamp_ref
    with the chain's pcg_ref, pcg_start on PC0) and ideal external inductors of Eq. (2)'s value for
    10 MHz with the chain's extracted load (system.py's load and Eq. (2) steps, run here): from a
    0 -> VDD supply ramp of 1 us (no initial condition) the ring starts by itself, keeps its phases
    in order (system.py fails otherwise), and a pseudo-random pattern entering if_sync leaves
    if_sense 2 cycles later, bit for bit. (The swing is not asserted: the chain's lines reach
    -0.36 V, beyond the -0.3 V limit; reports/chain.md and the unmet list.) The same with stage 2 on
    the wrong phase (planted, with reports/chain.md's L) must fail the system check: either the
    pattern comes out wrong, or the ring does not oscillate. Which one caught it is returned.
    ngspice's default tolerances here (a functional check; the energy figures and their convergence
    are make chain-system's).
    The values (issue 20, flow/check/eq2_check.py): the printed Ce of each phase line, the four lines'
    energy, Re and L agree with flow/check/chain_load.py (an independent bench on the same extracted
    netlist: Ce 1.5 %, energy and Re 10 %, L from Eq. (2) of its Ce and Re 1.5 %) and with
    reports/chain.md's chain8 row (the same windows); the printed L gives 10 MHz in Eq. (2) with the
    printed r_ds, Ce and Re, and the printed mean Ce is the four lines' mean, to their rounding.
    Planted: every compare with its figure 1.05 windows up and down fails, 0.95 windows passes; the
    check with Eq. (2)'s 2 pi dropped, and a printed L solved with 2 pi dropped or with Ce doubled,
    fail."""
    sys.path.insert(0, os.path.join(ROOT, "flow", "check"))
    import eq2_check as E
    rep = E.report_chain(os.path.join(ROOT, "reports", "chain.md"), "chain8")
    outs = {}
    for kind, extra in (("good", []), ("fault", ["--fault-stage", "2"])):
        d = work("sys_" + kind)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "chain", "run.py"), "--stages", "8", "--out", d,
                            "--bin", A.bin, "--no-signoff", *extra], capture_output=True, text=True)
        assert r.returncode == 0, r.stderr[-800:]
        e = extract(d, ["chain8"], os.path.join(d, "extract"), check=False)
        assert e.returncode == 0, e.stderr[-800:]
        outs[kind] = d

    def system(kind):
        fixed = ["--L", f"{rep['L'][0]:.6g}"] if kind == "fault" else []
        return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "chain", "system.py"), "--chain", outs[kind],
                               *fixed, "--bits", "12", "--opts", "default"], capture_output=True, text=True)

    load_json = os.path.join(outs["good"], "chain_load.json")

    def independent(_):
        return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "check", "chain_load.py"), "--netlist",
                               os.path.join(outs["good"], "extract", "chain8.spice"), "--out",
                               os.path.join(outs["good"], "chain_load"), "--json", load_json],
                              capture_output=True, text=True)

    with cf.ThreadPoolExecutor(3) as ex:
        res = dict(zip(("good", "fault", "load"), ex.map(lambda k: independent(k) if k == "load" else system(k),
                                                         ("good", "fault", "load"))))
    good, bad, ind = res["good"], res["fault"], res["load"]
    assert good.returncode == 0 and "pattern ok" in good.stdout, good.stdout[-1500:] + good.stderr[-800:]
    how = ("pattern wrong" if "pattern WRONG" in bad.stdout else
           "ring latched" if "[ring] no oscillation" in bad.stderr else None)
    assert bad.returncode == 1 and how, "planted fault not caught: " + bad.stdout[-800:] + bad.stderr[-400:]
    assert ind.returncode == 0, f"chain_load.py exited {ind.returncode}: {ind.stdout[-600:]}{ind.stderr[-600:]}"
    with open(load_json) as f:
        load = json.load(f)
    s = E.parse_system(good.stdout)
    build = lambda figs: E.compares_chain(figs, load, rep)
    fails = E.failures(build(s))
    assert not fails, "Ce / L of system.py: " + "; ".join(fails)
    errors, n = E.plant(build, s)
    assert not errors, "planted windows: " + "; ".join(errors[:6])
    v = {k: x[0] for k, x in s.items() if k != "Ce"}
    no_2pi = lambda rds, Re, Ce, L: math.sqrt((rds + Re) / (Re * Ce * L))
    missed = []
    if not any("L (H): printed vs Eq. (2) of the independent" in f for f in E.failures(E.compares_chain(s, load, rep, no_2pi))):
        missed.append("the check with 2 pi dropped")
    for name, kw in (("L solved with 2 pi dropped", dict(two_pi=False)), ("L solved with Ce doubled", dict(ce_factor=2))):
        wrong = dict(s, L=(E.chain_L_with(v["f"], v["rds"], v["Re"], v["Ce_mean"], **kw), None))
        if not any(f.split(": ")[0].endswith("L (H)") for f in E.failures(build(wrong))):
            missed.append(name)
    assert not missed, "not caught: " + ", ".join(missed)
    line = [l for l in good.stdout.splitlines() if l.startswith("[system]")][0]
    return (f"{line}; planted fault caught ({how}); Ce {', '.join(x[1] for x in s['Ce'])} fF, L {v['L'] * 1e3:.4f} mH vs "
            f"independent {', '.join(f'{x:.1f}' for x in load['Ce_fF'])} fF and reports/chain.md: {n} compares pass, "
            f"each fails 1.05 windows off both ways; 2 pi dropped, Ce doubled caught")


def test_cmos_lib_views():
    """CMOS interface cells (issue 6): lib/ equals what the writers make of the committed tables
    (no simulation; the regeneration by simulation and the arc re-simulation are
    tests/checks/cmos_regen.py); OpenSTA reads every corner with the kit's Liberty and times a path
    through every cell; LEF pins on the GDS pins of cells drawn by this test; Verilog clean. Each
    check also fails on its damaged input (--selftest)."""
    d = work("cmos_lib_views")
    regen = os.path.join(d, "regen")
    cmds = [[sys.executable, "flow/liberty/check_regen.py", "--fast", "--selftest", "--out", regen],
            [sys.executable, "flow/liberty/check_sta.py", "--selftest"],
            [kit.python_exe(), "flow/liberty/check_lefgds.py", "--selftest", "--gds-dir",
             os.path.join(regen, "work", "cells")],
            [os.path.join(ROOT, "flow", "liberty", "check_verilog.sh")]]
    out = []
    for c in cmds:
        r = subprocess.run(c, cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, f"{' '.join(c)} exited {r.returncode}: {r.stdout[-1500:]}{r.stderr[-500:]}"
        out.append(r.stdout.strip().splitlines()[-1][:80])
    return "; ".join(out)


def test_cmos_block():
    """The interface cells placed and routed among kit cells: kit DRC 0, LVS match; a CDL with two
    nets swapped must not match."""
    d = work("cmos_block")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "block", "run.py"), "--out", d,
                        "--threads", str(A.jobs), "--lvs-control"], capture_output=True, text=True)
    p = os.path.join(d, "summary.json")
    s = json.load(open(p)) if os.path.exists(p) else {}
    assert r.returncode == 0 and s.get("drc_violations") == 0 and s.get("lvs") == "match" \
        and s.get("lvs_control") == "mismatch", r.stdout[-2000:] + r.stderr[-1000:]
    return f"DRC 0, LVS match, control mismatch, {s['total_s']} s"


def test_lef_in_openroad():
    """OpenROAD reads the kit's tech LEF and our LEF: the macro, its site and its 7 pins.
    A LEF with the statement ends lef21 writes unmended must be rejected."""
    d = work("lef")
    etch("cell", "pfal_buf_x1", "--out", d, check=True)
    good = os.path.join(d, "pfal_buf_x1.lef")
    bad = os.path.join(d, "damaged.lef")
    with open(good) as f:
        text = f.read()
    with open(bad, "w") as f:
        f.write(text.replace("SITE AdbSite\n", "SITE AdbSite ; \n", 1))
    tech = os.path.join(kit.KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    out = {}
    for k, lef in (("good", good), ("bad", bad)):
        tcl = os.path.join(d, f"read_{k}.tcl")
        with open(tcl, "w") as f:
            f.write(f"""read_lef {tech}
if {{[catch {{read_lef {lef}}} err]}} {{ puts "READ-FAILED $err"; exit 1 }}
set m [[ord::get_db] findMaster pfal_buf_x1]
if {{$m == "NULL"}} {{ puts "NO-MACRO"; exit 1 }}
puts "MACRO [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] [llength [$m getMTerms]]"
exit 0
""")
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True,
                           timeout=120)
        out[k] = (p.returncode, p.stdout + p.stderr)
    rc, txt = out["good"]
    assert rc == 0 and "MACRO pfal_buf_x1 3840 7560 AdbSite 7" in txt, txt[-800:]
    assert out["bad"][0] != 0 and "MACRO pfal_buf_x1" not in out["bad"][1], "a broken LEF was accepted"
    return "read: 3.84 x 7.56, AdbSite, 7 pins; damaged copy rejected"


def test_openroad_places_adiabatic():
    """OpenROAD's own floorplan (initialize_floorplan -additional_sites AdbSite) and placer put every
    double-height cell beside kit cells, check_placement is clean, and after pdngen (with the AdbSite
    rows set aside, kit-notes.md) every VDD/VSS pin sits on a rail of its own net. pdngen with the
    rows left in (the trap) and a cell moved by one CoreSite row must both fail the rail check."""
    script = os.path.join(ROOT, "flow", "openroad", "place_mix.py")
    runs = {}
    for fault in (None, "keep-rows", "move"):
        args = [sys.executable, script, "--bin", A.bin, "--out", work("place_mix_" + (fault or "good"))]
        runs[fault] = subprocess.run(args + (["--fault", fault] if fault else []), capture_output=True, text=True)
    good = runs[None]
    assert good.returncode == 0 and "place_mix: OK" in good.stdout, good.stdout[-1500:] + good.stderr[-500:]
    for fault in ("keep-rows", "move"):
        r = runs[fault]
        assert r.returncode == 1 and "RAIL-BAD" in r.stdout, f"planted fault {fault} not caught: {r.stdout[-800:]}"
    bad = {f: runs[f].stdout.count("RAIL-BAD") for f in ("keep-rows", "move")}
    return good.stdout.strip().splitlines()[-1] + f"; caught: keep-rows {bad['keep-rows']}, move {bad['move']} wrong pins"


# The long runs first, so they start early.
TESTS = [
    test_signoff_all,
    test_extraction_and_function,
    test_char_reproduces_table,
    test_verilog_models,
    test_pcg_ring,
    test_chain8,
    test_chain8_system,
    test_cmos_block,
    test_cmos_lib_views,
    test_planted_faults,
    test_gds_is_deterministic,
    test_extraction_is_deterministic,
    test_cli_errors,
    test_lef_in_openroad,
    test_openroad_places_adiabatic,
]


def load_check_modules():
    """The tests of tests/checks/*.py: each module lists its tests in TESTS and reaches this
    harness (A, etch, work, extract, char, dc_physical, kit) through its global H."""
    import importlib.util
    out = []
    for path in sorted(glob.glob(os.path.join(ROOT, "tests", "checks", "*.py"))):
        spec = importlib.util.spec_from_file_location("checks_" + os.path.basename(path)[:-3], path)
        mod = importlib.util.module_from_spec(spec)
        mod.H = sys.modules[__name__]
        spec.loader.exec_module(mod)
        out.extend(mod.TESTS)
    return out


def times_table(results, wall):
    """The closing figures: every test's wall time, longest first, then the suite's wall time and the
    CPU time of this harness and of its children (os.times: the children it waited for, and theirs)."""
    t = os.times()
    own, kids = t.user + t.system, t.children_user + t.children_system
    lines = [f"== test times, longest first ({len(results)} tests, {A.jobs} at a time)"]
    lines += [f"{secs:9.1f} s  {'PASS' if ok else 'FAIL'}  {name}"
              for name, ok, secs in sorted(results, key=lambda r: (-r[2], r[0]))]
    lines.append(f"wall {wall:.0f} s; CPU {(own + kids) / 60:.1f} min (harness {own:.1f} s, its children {kids:.1f} s)")
    return lines


def main():
    global A
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "test"))
    ap.add_argument("-k", help="run only tests whose name contains this")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    A = ap.parse_args()
    A.bin = os.path.abspath(A.bin)  # the user's calls run in their own folders (call())
    os.makedirs(A.work, exist_ok=True)
    every = load_check_modules() + TESTS
    tests = [t for t in every if not A.k or A.k in t.__name__]
    if not tests:
        print(f"flow_tests.py: error: no test name contains {A.k!r}", file=sys.stderr)
        return 2
    t0 = time.time()
    failed = 0
    results = []

    def run(t):
        s = time.time()
        try:
            return t, True, t(), time.time() - s
        except Exception as e:  # a failed assertion or a tool that could not run
            return t, False, f"{type(e).__name__}: {e}", time.time() - s

    with cf.ThreadPoolExecutor(max_workers=max(1, A.jobs)) as ex:
        for k, fut in enumerate(cf.as_completed([ex.submit(run, t) for t in tests]), 1):
            t, ok, msg, secs = fut.result()
            failed += not ok
            results.append((t.__name__, ok, secs))
            print(f"[{k}/{len(tests)}] {'PASS' if ok else 'FAIL'} {t.__name__} ({secs:.1f} s): {msg}", flush=True)
    wall = time.time() - t0
    table = times_table(results, wall)
    print("\n".join(table))
    with open(os.path.join(A.work, "times.txt.tmp"), "w") as f:  # .ci/run copies it into build/ci/times.txt
        f.write("\n".join(table) + "\n")
    os.replace(os.path.join(A.work, "times.txt.tmp"), os.path.join(A.work, "times.txt"))
    print(f"{len(tests) - failed} passed, {failed} failed, {wall:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
