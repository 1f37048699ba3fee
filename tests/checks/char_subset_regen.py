"""Issue 20: committed lib/char figures that no other test regenerates, regenerated in part.

- lib/char/{fast,sf,fs}.csv (`make corners-all`: etchphase char --corner fast,sf,fs --table lib/char;
  the full run is ~3 corners x 21 cells x 4 points): one cell of each family at every frequency and
  load, at fast, sf and fs, by the same command in a fresh folder (its own extraction), field for
  field against the committed rows (flow/check/char_tables.py).
- lib/char/adiabatic_pins.csv (`make lib-adiabatic-bench`: flow/liberty/adiabatic_bench.py): one
  cell of each family and a two- and a three-input cell, at typ, slow and fast, by the same script
  on a fresh extraction, field for field against the committed rows.
Each planted damage (tests/cases/char_corners/*.toml, tests/cases/adiabatic_pins/*.toml), applied
to a copy of the committed table, must be found, change for change.
"""
import glob
import os
import subprocess
import sys
import time

# H: the harness (tests/flow_tests.py), set by the loader before this module runs

CORNER_CELLS = ["pfal_buf_x1", "ecrl_buf_x1", "n2n2p_buf_x1"]         # PFAL, ECRL, 2N-2N2P
CORNERS = ["fast", "sf", "fs"]
PIN_CELLS = CORNER_CELLS + ["pfal_xor2_x1", "ecrl_maj3_x1"]
PIN_CORNERS = ["typ", "slow", "fast"]


def _tables():
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "check"))
    import char_tables
    return char_tables


def _cpu(p):
    """User + system CPU seconds of a finished Popen's whole process tree (wait4)."""
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return ru.ru_utime + ru.ru_stime


def _run(args, d, name, cwd=None):
    """Run args with stdout/stderr in files under d -> (exit code, stdout, stderr, CPU s)."""
    out, err = os.path.join(d, name + ".out"), os.path.join(d, name + ".err")
    with open(out, "w") as fo, open(err, "w") as fe:
        p = subprocess.Popen(args, stdout=fo, stderr=fe, cwd=cwd)
        cpu = _cpu(p)
    return p.returncode, open(out).read(), open(err).read(), cpu


def _planted(pattern, apply, compare):
    """Every recipe matching pattern, applied to a copy (apply(recipe) -> changes made), must be
    found by compare(copy) change for change, each one a printed change."""
    recipes = sorted(glob.glob(os.path.join(H.ROOT, "tests", "cases", pattern)))
    assert len(recipes) >= 2, f"planted damage missing: {pattern}"
    out = []
    for rec in recipes:
        made = apply(rec)
        same = [m for m in made if m.split(": ")[1].split(" -> ")[0] == m.split(" -> ")[1]]
        assert made and not same, f"{os.path.basename(rec)}: a planted change that does not change: {same}"
        bad = compare(rec)
        assert len(bad) == len(made), f"{os.path.basename(rec)}: {len(made)} planted changes, {len(bad)} found: {bad}"
        out.append(f"{os.path.basename(rec)[:-5]} {len(bad)}/{len(made)}")
    return out


def test_char_corners_subset():
    """`etchphase char --corner fast,sf,fs --cells pfal_buf_x1,ecrl_buf_x1,n2n2p_buf_x1 --jobs 1
    --table DIR` in a fresh folder (the tool extracts the cells itself, as for make corners-all)
    gives the committed rows of lib/char/{fast,sf,fs}.csv for those cells field for field (1, 3,
    10 MHz and 10 MHz with 50 fF; rounding as printed). Each planted damage of
    tests/cases/char_corners/*.toml (energy 0.1 % high at fs, a delay 0.01 % low at sf, a swing one
    digit low at fast) is found, change for change."""
    ct = _tables()
    d = H.work("char_corners")
    t = time.time()
    rc, out, err, cpu = _run([os.path.abspath(H.A.bin), "char", "--corner", ",".join(CORNERS), "--cells",
                              ",".join(CORNER_CELLS), "--jobs", "1", "--table", "table", "--out", "char",
                              "--extract-dir", "extract"], d, "char", cwd=d)
    secs = time.time() - t
    assert rc == 0, f"etchphase char exited {rc}: {out[-800:]}{err[-800:]}"
    assert "extraction: 3 missing or stale" in out, f"the fresh folder's extraction was not made: {out[-600:]}"
    ref = os.path.join(H.ROOT, "lib", "char")
    diffs, n = ct.compare(os.path.join(d, "table"), ref, CORNERS, CORNER_CELLS)
    want = len(CORNERS) * len(CORNER_CELLS) * 4 * 10  # rows x columns
    assert n == want and not diffs, (f"{len(diffs)} of {n} fields (expected {want}) differ from lib/char "
                                     f"(make corners-all and commit, or find the change): " + "; ".join(diffs[:12]))
    caught = _planted(os.path.join("char_corners", "*.toml"),
                      lambda rec: ct.damage(rec, ref, os.path.join(d, "damaged", os.path.basename(rec)[:-5])),
                      lambda rec: ct.compare(os.path.join(d, "table"), os.path.join(d, "damaged", os.path.basename(rec)[:-5]),
                                             CORNERS, CORNER_CELLS)[0])
    return (f"{n} fields ({len(CORNER_CELLS)} cells x {'/'.join(CORNERS)} x 4 points) equal to lib/char; char "
            f"{secs:.0f} s wall, {cpu:.0f} s CPU; planted caught: " + ", ".join(caught))


def test_adiabatic_pins_subset():
    """flow/liberty/adiabatic_bench.py (make lib-adiabatic-bench's script) for pfal_buf_x1,
    ecrl_buf_x1, n2n2p_buf_x1, pfal_xor2_x1, ecrl_maj3_x1 at typ, slow and fast, on cells drawn and
    extracted afresh here, into a fresh table: every figure equal to the committed rows of
    lib/char/adiabatic_pins.csv as printed (so the bench is deterministic to its printed precision).
    Each planted change of one figure (tests/cases/adiabatic_pins/*.toml: one up, two down, in the
    last printed digits) is found."""
    ct = _tables()
    d = H.work("pins_subset")
    H.etch("cell", "--all", "--out", os.path.join(d, "cells"), check=True)
    ex = H.extract(os.path.join(d, "cells"), PIN_CELLS, os.path.join(d, "extract"))
    assert ex.returncode == 0, f"extraction check: {ex.stdout[-800:]}{ex.stderr[-800:]}"
    table = os.path.join(d, "pins.csv")
    t = time.time()
    rc, out, err, cpu = _run([sys.executable, os.path.join(H.ROOT, "flow", "liberty", "adiabatic_bench.py"),
                              "--corner", ",".join(PIN_CORNERS), "--cells", ",".join(PIN_CELLS), "--jobs", "3",
                              "--extract-dir", os.path.join(d, "extract"), "--out", os.path.join(d, "bench"),
                              "--table", table], d, "bench")
    secs = time.time() - t
    assert rc == 0, f"adiabatic_bench.py exited {rc}: {out[-800:]}{err[-800:]}"
    ref = os.path.join(H.ROOT, "lib", "char", "adiabatic_pins.csv")
    diffs, n = ct.compare_pins(table, ref, PIN_CORNERS, PIN_CELLS)
    _, rows = ct.read(table, ct.PIN_KEY)
    assert n > 0 and n == 8 * len(rows) and not diffs, \
        (f"{len(diffs)} of {n} fields differ from lib/char/adiabatic_pins.csv (make lib-adiabatic-bench and commit, "
         f"or find the change): " + "; ".join(diffs[:12]))
    assert {(r["cell"], r["corner"]) for r in rows} == {(c, k) for c in PIN_CELLS for k in PIN_CORNERS}, \
        "the regeneration misses a cell or a corner"
    caught = _planted(os.path.join("adiabatic_pins", "*.toml"),
                      lambda rec: ct.damage_pins(rec, ref, os.path.join(d, "damaged", os.path.basename(rec)[:-5] + ".csv")),
                      lambda rec: ct.compare_pins(table, os.path.join(d, "damaged", os.path.basename(rec)[:-5] + ".csv"),
                                                  PIN_CORNERS, PIN_CELLS)[0])
    return (f"{len(rows)} figures ({len(PIN_CELLS)} cells x {'/'.join(PIN_CORNERS)}) equal to lib/char/adiabatic_pins.csv; "
            f"bench {secs:.0f} s wall, {cpu:.0f} s CPU; planted caught: " + ", ".join(caught))


TESTS = [test_char_corners_subset, test_adiabatic_pins_subset]
