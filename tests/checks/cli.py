"""The command line (issue 16): bad input is exit 2 with one line naming the cause, never a panic
or a traceback, and leaves no folder, partial or stale file, and nothing of a previous run lost;
`etchphase chain` is bounded, shows progress and is linear in its stage count (counted in
instructions: tests/budget.py); `etchphase char` finds its scripts at run time, extracts what it
needs, locks its output folder, keeps finished corners when one fails, and passes a stop signal on
to char.py and ngspice.

Inputs planted here: tests/cases/cli_ngspice_fails_slow.sh (an ngspice failing in the slow corner),
tests/cases/cli_corrupt_extraction.spice (a truncated extraction).
"""
import glob
import json
import os
import re
import shutil
import signal
import stat
import subprocess
import sys
import time

CASES = os.path.join("tests", "cases")
import budget  # tests/ (sys.path[0] of tests/flow_tests.py): instruction counts and their limits


# The harness's helpers (tests/flow_tests.py), under the names this module uses.
_run, _one_line, _snapshot = H.run_cmd, H.one_line, H.snapshot


def _procs_under(d):
    """Processes whose working folder is d or below it: (pid, command, working folder)."""
    out = []
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            with open(f"/proc/{pid}/cmdline", "rb") as f:
                cmd = f.read().replace(b"\0", b" ").decode(errors="replace").strip()
        except OSError:
            continue
        if cmd and (cwd == d or cwd.startswith(d + os.sep)):
            out.append((int(pid), cmd, cwd))
    return out


# ------------------------------------------------------------------ etchphase chain

def test_cli_chain_bounds():
    """`etchphase chain`: --stages beyond 65536 (the issue's 10^6 and 4.3x10^9), not a multiple of
    4, negative; --per-row 0 (a panic before); --fault-stage outside the chain (ignored before);
    --adder not a multiple of 4 or beyond 32, an unknown family, a carry cut outside bits 1..3, the
    chain's fault on the adder:
    each is exit 2 with one line naming the option, no output folder is made, and a previous run's
    files in an existing --out stay byte for byte. The boundaries themselves are accepted."""
    d = H.work("cli_chain_bounds")
    prev = os.path.join(d, "prev")
    H.etch("chain", "--stages", "8", "--out", prev, check=True)
    before = _snapshot(prev)
    bad = [(["--stages", "1000000"], "65536"), (["--stages", "4300000000"], "65536"),
           (["--stages", "6"], "--stages 6"), (["--stages", "-4"], "-4"), (["--stages", "0"], "--stages 0"),
           (["--stages", "8", "--per-row", "0"], "--per-row 0"),
           (["--stages", "8", "--fault-stage", "8"], "--fault-stage 8"),
           (["--stages", "32", "--fault-stage", "100"], "--fault-stage 100"),
           (["--stages", "8", "--fault-stage", "-1"], "-1"),
           (["--adder", "6"], "--adder 6"), (["--adder", "36"], "--adder 36"), (["--adder", "4", "--family", "cmos"], "cmos"),
           (["--adder", "4", "--fault-carry-cut", "0"], "--fault-carry-cut 0"),
           (["--adder", "4", "--fault-carry-cut", "4"], "--fault-carry-cut 4"),
           (["--adder", "4", "--per-row", "0"], "--per-row 0"), (["--adder", "4", "--fault-stage", "1"], "--fault-stage")]
    for args, needle in bad:
        for out in (os.path.join(d, "new", "sub"), prev):
            p = H.etch("chain", *args, "--out", out)
            _one_line(p, f"chain {' '.join(args)}", 2, needle)
    assert not os.path.exists(os.path.join(d, "new")), "a failed call left an output folder"
    assert _snapshot(prev) == before, "a failed call changed the previous run's files"
    # The boundaries are good input (so the checks above are about the bounds).
    for args in (["--stages", "8", "--fault-stage", "7"], ["--stages", "8", "--per-row", "1"],
                 ["--adder", "4", "--fault-carry-cut", "3"], ["--adder", "4", "--per-row", "1"]):
        p = H.etch("chain", *args, "--out", os.path.join(d, "edge"))
        assert p.returncode == 0 and "panicked" not in p.stderr, f"chain {args}: {p.stderr[-400:]}"
    return f"{len(bad)} bad requests x 2 folders rejected in one line, exit 2; boundaries accepted"


def _chain(d, n, extra=()):
    """A plain run (no count): -> (rows, width, height, (stdout, stderr))."""
    out = os.path.join(d, f"c{n}" + "".join(extra).replace("-", ""))
    p = subprocess.run([H.A.bin, "chain", "--stages", str(n), *extra, "--out", out], capture_output=True, text=True)
    assert p.returncode == 0, f"chain {n}: {p.stderr[-500:]}"
    m = re.search(r"(\d+) adiabatic row\(s\).* ([\d.]+) x ([\d.]+) um", p.stdout)
    assert m, p.stdout
    shutil.rmtree(out)
    return int(m.group(1)), float(m.group(2)), float(m.group(3)), (p.stdout, p.stderr)


# The growth is counted at CHAIN_SIZES stages (16 per row) under callgrind, with the fixed cost (the
# generator's rows, the cells' templates: the count at CHAIN_BASE stages) taken off both.
CHAIN_BASE, CHAIN_SIZES = 8, (1024, 16384)


def _chain_count(d, n):
    out = os.path.join(d, f"n{n}")
    count, p = budget.instructions([H.A.bin, "chain", "--stages", str(n), "--per-row", "16", "--out", out],
                                   os.path.join(d, "logs"))
    assert p.returncode == 0 and f" {-(-n // 16)} adiabatic row(s)" in p.stdout, f"chain {n}: {p.stdout[-300:]}{p.stderr[-300:]}"
    shutil.rmtree(out)
    return count


def test_cli_chain_scale():
    """Chain construction is linear (the floor plan of 65536 stages at 16 per row grew as N^1.65
    and took 80 s): counted under callgrind at 8, 1024 and 16384 stages (16 per row), the count
    less its fixed part (8 stages) grows 16x within budget.SLACK (12.8..20; the old construction,
    built from 67e174d^ and counted the same way, grew 73.7x: 6.33e7, 2.457e8, 1.3506e10), and
    65536 stages extrapolated on that slope stay within the issue's 15 s as a count
    (budget.CHAIN_ALL). A plain run of 65536 stages at 16 per row gives 4096 rows and progress
    lines on stderr (no time verdict). The default aspect keeps the 8- and 32-stage floor plans
    (138.7 x 30.2 and 138.7 x 37.8 um, one and two adiabatic rows under the six CoreSite rows of
    the shipped generator, whose rows set the width) and makes a long chain about square instead of
    one fixed width."""
    d = H.work("cli_chain_scale")
    got = {}
    for n in (8, 32):
        rows, w, h, _ = _chain(d, n)
        got[n] = (rows, w, h)
    assert got[8] == (1, 138.7, 30.2) and got[32] == (2, 138.7, 37.8), f"8/32-stage floor plans changed: {got}"
    rows, w, h, _ = _chain(d, 2048)
    w2048, h2048 = w, h
    assert 0.67 < w / h < 1.5, f"2048 stages by default: {w} x {h} um, not about square"
    rows16, w16, _, _ = _chain(d, 2048, ("--per-row", "16"))
    assert rows16 == 128 and w16 == 138.7, f"--per-row 16 is not honoured: {rows16} rows, {w16} um (the generator's rows set 138.7)"
    n_all = budget.CHAIN_STAGES
    rows, w, h, p = _chain(d, n_all, ("--per-row", "16"))
    assert rows == n_all // 16, rows
    prog = [l for l in p[1].splitlines() if l.strip()]
    assert len(prog) >= 3 and any(f"placing {n_all} stages" in l for l in prog), f"no progress: {p[1][-400:]}"
    base = _chain_count(d, CHAIN_BASE)
    small, big = (_chain_count(d, n) for n in CHAIN_SIZES)
    k = CHAIN_SIZES[1] / CHAIN_SIZES[0]
    growth = budget.check_growth("chain construction", (big - base) / (small - base), k)
    per_stage = (big - small) / (CHAIN_SIZES[1] - CHAIN_SIZES[0])
    at_all = round(big + per_stage * (n_all - CHAIN_SIZES[1]))
    within = budget.check_budget(f"chain {n_all} (extrapolated)", at_all, budget.CHAIN_ALL)
    return (f"8/32 floor plans kept; 2048 stages by default {w2048} x {h2048} um; {n_all} at 16 per row: "
            f"{rows} rows, {len(prog)} progress lines; instructions {base:,} / {small:,} / {big:,} at "
            f"{CHAIN_BASE} / {CHAIN_SIZES[0]} / {CHAIN_SIZES[1]} stages: growth {growth}; "
            f"{per_stage:,.0f} per stage, {n_all} extrapolated {within}")


# ------------------------------------------------------------------ other commands

def test_cli_misc_errors():
    """A closed stdout (`etchphase rules | head`) is no panic; `--abut -1x2` is a bad size, not an
    unknown argument; array --cells, row and cell --damage with bad input leave no output folder
    and an existing one as it was."""
    d = H.work("cli_misc")
    for args in (["rules"], ["cell", "--list"]):
        r, w = os.pipe()
        os.close(r)                       # the reader is gone before the tool writes
        p = subprocess.run([H.A.bin, *args], stdout=w, stderr=subprocess.PIPE, text=True)
        os.close(w)
        assert p.returncode == 0 and "panicked" not in p.stderr, f"{args} into a closed pipe: exit {p.returncode} {p.stderr[-300:]}"
    p = H.etch("array", "--all", "--abut", "-1x2", "--out", os.path.join(d, "arr"))
    _one_line(p, "--abut -1x2", 2, "--abut", "-1x2")
    assert "unexpected argument" not in p.stderr
    prev = os.path.join(d, "prev")
    H.etch("row", "--cells", "adb_tap,pfal_buf_x1,adb_tap", "--name", "r1", "--out", prev, check=True)
    before = _snapshot(prev)
    missing = os.path.join(d, "no_such_recipe.toml")
    bad = [(["array", "--cells", "pfal_buf_x1,no_such_cell"], "no_such_cell"),
           (["array", "--all", "--abut", "0x3"], "--abut"),
           (["row", "--cells", "adb_tap,no_such_cell,adb_tap", "--name", "r1"], "no_such_cell"),
           (["cell", "pfal_buf_x1", "--damage", missing], "no_such_recipe.toml"),
           (["row", "--cells", "adb_tap,pfal_buf_x1", "--name", "r1", "--damage", missing], "no_such_recipe.toml")]
    for args, needle in bad:
        for out in (os.path.join(d, "new", "x"), prev):
            _one_line(H.etch(*args, "--out", out), " ".join(args), 2, needle)
    assert not os.path.exists(os.path.join(d, "new")), f"left behind: {os.listdir(os.path.join(d, 'new'))}"
    assert not os.path.exists(os.path.join(d, "arr")), "--abut -1x2 left a folder"
    assert _snapshot(prev) == before, "a failed call changed the previous run's files"
    # The same calls with good input write their folder (the checks above are about the input).
    H.etch("array", "--cells", "pfal_buf_x1", "--out", os.path.join(d, "new", "x"), check=True)
    assert os.listdir(os.path.join(d, "new", "x")), "a good call wrote nothing"
    return f"closed pipe ok; {len(bad) + 1} bad calls, nothing left or lost"


# ------------------------------------------------------------------ make extract

def test_cli_make_extract_incremental():
    """`make extract` (the Makefile's rule, on cells in a fresh folder) extracts only what changed:
    both cells the first time, none the second, none after a regeneration with the same bytes;
    after one cell changes (tests/cases/y_contact_removed.toml, whose extraction check fails) only
    that one, failing, and again on the next call (a failed cell is not marked clean); once the
    good cell is back, only it, clean."""
    d = H.work("cli_make_extract")
    cells, out = os.path.join(d, "cells"), os.path.join(d, "extract")

    def gen(cell, *extra):
        H.etch("cell", cell, "--out", cells, *extra, check=True)

    def make():
        p = _run(["make", "--no-print-directory", "-C", H.ROOT, "-o", "cells", "extract",
                  f"EXTRACT_CELLS={cells}", f"EXTRACT_OUT={out}"])
        line = [l for l in p.stdout.splitlines() if l.startswith("extract:")]
        assert line, f"make extract said nothing: {p.stdout[-500:]}{p.stderr[-500:]}"
        return p.returncode, line[0]

    gen("pfal_buf_x1")
    gen("pfal_inv_x1")
    steps = []
    rc, l = make()
    assert rc == 0 and l == "extract: pfal_buf_x1 pfal_inv_x1", (rc, l)
    steps.append("2")
    rc, l = make()
    assert rc == 0 and l.startswith("extract: every cell current"), (rc, l)
    gen("pfal_buf_x1")
    gen("pfal_inv_x1")
    rc, l = make()
    assert rc == 0 and l.startswith("extract: every cell current"), f"same bytes, extracted again: {l}"
    steps.append("0, 0")
    gen("pfal_buf_x1", "--damage", os.path.join(H.ROOT, CASES, "y_contact_removed.toml"))
    for _ in range(2):
        rc, l = make()
        assert rc != 0 and l == "extract: pfal_buf_x1", f"damaged cell: exit {rc}, {l}"
    steps.append("1 failing, twice")
    gen("pfal_buf_x1")
    rc, l = make()
    assert rc == 0 and l == "extract: pfal_buf_x1", (rc, l)
    rc, l = make()
    assert rc == 0 and l.startswith("extract: every cell current"), (rc, l)
    steps.append("1, 0")
    return "cells extracted per call: " + "; ".join(steps)


# ------------------------------------------------------------------ etchphase char

def test_cli_char_errors():
    """`etchphase char` bad input, each exit 2 with one line naming the cause and no folder made
    (neither --out nor the extraction folder): an empty or repeated corner (typ,,slow), --freqs 0,
    negative or not a number, an unknown cell or netlist kind, --out an existing file, ngspice not
    on PATH, a wrong PDK_ROOT, a corrupt extraction (tests/cases/cli_corrupt_extraction.spice, with
    --no-extract). The scripts are found at run time: a copy of the tool away from its tree says
    where to point ETCHPHASE_ROOT, and works once it does; all paths are relative to the caller."""
    d = H.work("cli_char_errors")
    afile = os.path.join(d, "a_file")
    open(afile, "w").close()
    nospice = os.path.join(d, "path_without_ngspice")
    os.makedirs(nospice)
    # The python3 etchphase would start (its real interpreter, not a shell shim), alone on PATH.
    py = subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], capture_output=True,
                        text=True).stdout.strip()
    os.symlink(py, os.path.join(nospice, "python3"))
    cases = [
        (["--corner", "typ,,slow"], {}, "typ,,slow"),
        (["--corner", "typ,typ"], {}, "typ"),
        (["--corner", "worst"], {}, "worst"),
        (["--freqs", "0"], {}, "0"),
        (["--freqs", "-3"], {}, "-3"),
        (["--freqs", "ten"], {}, "ten"),
        (["--freqs", "1,,3"], {}, "1,,3"),
        (["--cells", "no_such_cell"], {}, "no_such_cell"),
        (["--netlist", "layout"], {}, "layout"),
        (["--jobs", "-1"], {}, "--jobs"),
        (["--jobs", "two"], {}, "--jobs"),
        (["--out", afile], {}, "a_file"),
        (["--out", os.path.join(afile, "sub")], {}, "a_file"),
        ([], {"PATH": nospice}, "ngspice"),
        ([], {"PDK_ROOT": os.path.join(d, "nokit")}, "PDK_ROOT"),
    ]
    for args, env, needle in cases:
        cells = [] if "--cells" in args else ["--cells", "pfal_buf_x1"]
        p = _run([os.path.abspath(H.A.bin), "char", *cells, *args], cwd=d, env=env)
        _one_line(p, f"char {args} {env}", 2, needle)
    # char.py's convergence run (--tolerances half) never writes a table
    p = _run([sys.executable, os.path.join(H.ROOT, "flow", "char", "char.py"), "--cells", "pfal_buf_x1",
              "--tolerances", "half", "--table", os.path.join(d, "tbl"), "--out", os.path.join(d, "o")], cwd=d)
    _one_line(p, "char.py --tolerances half --table", 2, "--tolerances")
    # A corrupt extraction, used as it is: bad input naming the file, before any session.
    ex = os.path.join(d, "ex")
    os.makedirs(ex)
    shutil.copy(os.path.join(H.ROOT, CASES, "cli_corrupt_extraction.spice"), os.path.join(ex, "pfal_buf_x1.spice"))
    p = _run([os.path.abspath(H.A.bin), "char", "--cells", "pfal_buf_x1", "--freqs", "10", "--no-extract", "--extract-dir", ex], cwd=d)
    _one_line(p, "corrupt extraction", 2, "pfal_buf_x1.spice")
    left = sorted(set(os.listdir(d)) - {"a_file", "path_without_ngspice", "ex"})
    assert not left, f"bad calls left {left} in the caller's folder"
    # The scripts at run time: a copy of the tool elsewhere.
    bind = os.path.join(d, "bin")
    os.makedirs(bind)
    exe = shutil.copy(H.A.bin, os.path.join(bind, "etchphase"))
    env_no_root = {k: v for k, v in os.environ.items() if k != "ETCHPHASE_ROOT"}
    p = subprocess.run([exe, "char", "--freqs", "0"], cwd=d, env=env_no_root, capture_output=True, text=True)
    _one_line(p, "a copy away from its tree", 2, "ETCHPHASE_ROOT")
    p = _run([exe, "char", "--freqs", "0"], cwd=d, env={"ETCHPHASE_ROOT": os.path.join(d, "nowhere")})
    _one_line(p, "ETCHPHASE_ROOT wrong", 2, "nowhere")
    p = _run([exe, "char", "--freqs", "0"], cwd=d, env={"ETCHPHASE_ROOT": H.ROOT})
    _one_line(p, "ETCHPHASE_ROOT right", 2, "--freqs")     # char.py found: it judged the request
    return f"{len(cases) + 1} bad requests rejected in one line; scripts found at run time"


def _wait_for(cond, secs, what):
    t = time.time()
    while time.time() - t < secs:
        v = cond()
        if v:
            return v
        time.sleep(0.2)
    raise AssertionError(f"timed out after {secs} s waiting for {what}")


def test_cli_char_runs():
    """`etchphase char` in a fresh folder, with real ngspice runs of pfal_buf_x1 at 10 MHz:
    (A) typ and slow: the missing extraction is made first (build/extract of the caller's
    folder), results under the caller's build/char, no table unless asked; (B) the slow corner
    fails (tests/cases/cli_ngspice_fails_slow.sh): exit 1 naming slow, typ is written (json, table)
    and replaces A's, A's slow results stay, the failed run's log is in slow.failed; (C) a second
    run into the same --out while B runs (B's typ session held until C is done): exit 2, one line; (D) a corrupt extraction is refreshed,
    and SIGTERM to etchphase while the sessions of both corners run (held by the planted ngspice)
    stops char.py and them (none left), exit 143, no staging left, the results before it intact."""
    d = H.work("cli_char_runs")
    base = [os.path.abspath(H.A.bin), "char", "--cells", "pfal_buf_x1", "--freqs", "10", "--corner", "typ,slow"]
    out = os.path.join(d, "build", "char")
    extract = os.path.join(d, "build", "extract")
    # (A)
    a = _run(base, cwd=d)
    assert a.returncode == 0, f"A: exit {a.returncode}: {a.stdout[-800:]}{a.stderr[-800:]}"
    assert "extraction: 1 missing or stale" in a.stdout and os.path.isfile(os.path.join(extract, "pfal_buf_x1.spice")), a.stdout[-800:]
    for c in ("typ", "slow"):
        assert os.path.isfile(os.path.join(out, c + ".json")) and os.path.isdir(os.path.join(out, c)), os.listdir(out)
    assert "tables: not written" in a.stdout and not os.path.exists(os.path.join(d, "lib")), "a partial run wrote tables"
    assert not glob.glob(os.path.join(out, ".run-*")), "A left its staging folder"
    for c in ("typ", "slow"):
        open(os.path.join(out, c, "MARK_A"), "w").close()
    slow_json = open(os.path.join(out, "slow.json"), "rb").read()
    # (B) with the slow corner failing, and (C) meanwhile.
    bind = os.path.join(d, "fakebin")
    os.makedirs(bind)
    fake = shutil.copy(os.path.join(H.ROOT, CASES, "cli_ngspice_fails_slow.sh"), os.path.join(bind, "ngspice"))
    os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
    # B's typ session is held until C has been refused: C runs while B holds the folder, whatever
    # the machine's speed (an event, not a race)
    release_b = os.path.join(d, "release_b")
    env_b = dict(os.environ, PATH=bind + os.pathsep + os.environ["PATH"], REAL_NGSPICE=shutil.which("ngspice"),
                 NGSPICE_HOLD=release_b)
    # B's table folder holds a typ table from before: B's run replaces the pfal_buf_x1 10 MHz rows
    # and keeps the others (a partial run adds to a table, it does not truncate it)
    os.makedirs(os.path.join(d, "tables"))
    with open(os.path.join(H.ROOT, "lib", "char", "typ.csv")) as f:
        prior = [l for l in f if l.startswith(("cell,", "pfal_inv_x1,", "pfal_buf_x1,typ,10,"))]
    prior = [l.replace(",Magic", ",STALE Magic") if l.startswith("pfal_buf_x1,") else l for l in prior]
    with open(os.path.join(d, "tables", "typ.csv"), "w") as f:
        f.writelines(prior)
    b = subprocess.Popen(base + ["--table", "tables"], cwd=d, env=env_b, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True)
    try:
        _wait_for(lambda: glob.glob(os.path.join(out, ".run-*")), 120, "B's staging folder")
        c = _run(base, cwd=d)
        _one_line(c, "C: a second run into B's folder", 2, "another characterisation")
        assert b.poll() is None, "B ended before C was refused (its typ session was held)"
    finally:
        open(release_b, "w").close()
    b_out, b_err = b.communicate(timeout=1800)
    assert b.returncode == 1, f"B: exit {b.returncode}: {b_out[-600:]}{b_err[-600:]}"
    assert "slow" in b_err and "Traceback" not in b_err, b_err[-600:]
    assert not os.path.exists(os.path.join(out, "typ", "MARK_A")), "B's finished typ did not replace A's"
    assert os.path.isfile(os.path.join(d, "tables", "typ.csv")) and not os.path.exists(os.path.join(d, "tables", "slow.csv"))
    with open(os.path.join(d, "tables", "typ.csv")) as f:
        after = f.readlines()
    kept = [l for l in prior if l.startswith("pfal_inv_x1,")]
    assert kept and all(l in after for l in kept), "B's partial run dropped the table's pfal_inv_x1 rows"
    assert not any("STALE" in l for l in after) and any(l.startswith("pfal_buf_x1,typ,10,") for l in after), \
        "B's partial run did not replace its own rows"
    assert sorted(os.listdir(os.path.join(d, "tables"))) == ["typ.csv"], os.listdir(os.path.join(d, "tables"))
    assert os.path.exists(os.path.join(out, "slow", "MARK_A")), "B's failure cost A's slow results"
    assert open(os.path.join(out, "slow.json"), "rb").read() == slow_json, "A's slow.json changed"
    assert os.path.isfile(os.path.join(out, "slow.failed", "session.log")), os.listdir(out)
    assert not glob.glob(os.path.join(out, ".run-*")), "B left its staging folder"
    # (D) a corrupt extraction, then a stop signal.
    shutil.copy(os.path.join(H.ROOT, CASES, "cli_corrupt_extraction.spice"), os.path.join(extract, "pfal_buf_x1.spice"))
    kept = _snapshot(out)
    # every session held (never released): the stop comes while both corners still run, whatever
    # the machine's speed (an event, not a race: a corner that finished first would rightly be kept)
    env_d = dict(env_b, NGSPICE_HOLD_EVERY=os.path.join(d, "never_released"))
    env_d.pop("NGSPICE_HOLD")
    dp = subprocess.Popen(base, cwd=d, env=env_d, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    def both_corners():
        s = [p for p in _procs_under(out) if "ngspice" in p[1]]
        return s if {os.path.basename(cwd) for _, _, cwd in s} >= {"typ", "slow"} else None
    spice = _wait_for(both_corners, 300, "D's ngspice sessions of both corners")
    os.kill(dp.pid, signal.SIGTERM)
    d_out, d_err = dp.communicate(timeout=120)
    assert dp.returncode == 128 + signal.SIGTERM, f"D: exit {dp.returncode}: {d_err[-600:]}"
    assert "extraction: 1 missing or stale" in d_out, f"the corrupt extraction was used: {d_out[-600:]}"
    with open(os.path.join(extract, "pfal_buf_x1.spice")) as f:
        assert ".subckt pfal_buf_x1" in f.read().lower(), "the corrupt extraction was not refreshed"
    _wait_for(lambda: not _procs_under(d), 15, "char.py and ngspice to stop")
    assert not glob.glob(os.path.join(out, ".run-*")), "D left its staging folder"
    now = _snapshot(out)
    changed = sorted(k for k in set(now) | set(kept) if now.get(k) != kept.get(k))
    assert not changed, f"the stopped run changed the results before it: {changed[:8]}"
    assert "Traceback" not in d_err, d_err[-600:]
    # (E) a full run (every cell, standard frequencies) writes lib/char of the caller's folder by
    # default; its only corner fails here (the planted ngspice), so no table appears.
    e = _run([os.path.abspath(H.A.bin), "char", "--corner", "slow"], cwd=d, env=env_b, timeout=1800)
    assert e.returncode == 1 and "tables: lib/char/<corner>.csv" in e.stdout, f"E: exit {e.returncode}: {e.stdout[-600:]}"
    # Every logic cell of cdl/functions.json is needed; pfal_buf_x1 was extracted by A.
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "verilog"))
    import cellfunc
    stale = len(cellfunc.load(H.ROOT)) - 1
    assert f"extraction: {stale} missing or stale" in e.stdout, f"expected {stale} cells extracted: {e.stdout[-600:]}"
    assert not os.path.exists(os.path.join(d, "lib")), "a failed corner wrote a table"
    return (f"A ok (extracted first); B: slow failed, typ kept, A's slow intact; C refused; "
            f"D: {len(spice)} ngspice stopped by SIGTERM, exit {dp.returncode}, nothing left")


# Long ones first.
TESTS = [
    test_cli_char_runs,
    test_cli_make_extract_incremental,
    test_cli_chain_scale,
    test_cli_char_errors,
    test_cli_chain_bounds,
    test_cli_misc_errors,
]
