#!/usr/bin/env python3
"""End-to-end tests of etchphase against the kit's own checkers (run by `make test`).

Every check that passes good input is also run on damaged input (recipes in tests/cases/) and
must fail there. Kit runs go in parallel across cores. Run with $PYTHON_EXE (klayout module).

  flow_tests.py [--bin target/release/etchphase] [--work build/test] [-k NAME]
"""
import argparse
import concurrent.futures as cf
import filecmp
import os
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402

A = None  # parsed arguments
ROW = ["adb_tap", "pfal_buf_x1", "adb_tap"]
ROW_NAME = "tap_pfal_buf_x1"


def etch(*args, env=None, check=False):
    e = dict(os.environ)
    e.pop("SOURCE_DATE_EPOCH", None)
    if env:
        e.update(env)
    p = subprocess.run([A.bin, *args], capture_output=True, text=True, env=e)
    if check and p.returncode != 0:
        raise AssertionError(f"etchphase {' '.join(args)} exited {p.returncode}: {p.stderr}")
    return p


def work(name):
    d = os.path.join(A.work, name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    return d


def row(out, damage=None):
    args = ["row", "--cells", ",".join(ROW), "--name", ROW_NAME, "--out", out]
    if damage:
        args += ["--damage", damage]
    return etch(*args)


def recipe(name):
    path = os.path.join(ROOT, "tests", "cases", name)
    with open(path, "rb") as f:
        return path, tomllib.load(f)


# ---------------------------------------------------------------- tests

def test_cell_views_fast():
    """`etchphase cell pfal_buf_x1 --out DIR` writes GDS, CDL, LEF well under a second."""
    d = work("views")
    t = time.time()
    etch("cell", "pfal_buf_x1", "--out", d, check=True)
    secs = time.time() - t
    for ext in ("gds", "cdl", "lef"):
        f = os.path.join(d, f"pfal_buf_x1.{ext}")
        assert os.path.getsize(f) > 0, f"{f} missing or empty"
    assert secs < 1.0, f"took {secs:.2f} s"
    with open(os.path.join(ROOT, "cdl", "pfal_buf_x1.cdl")) as f:
        assert open(os.path.join(d, "pfal_buf_x1.cdl")).read() == f.read(), "CDL view is not the hand-written CDL"
    return f"{secs * 1000:.0f} ms"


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


def test_own_checker():
    """The tool's own checker passes the good row and names M1.b on the damaged one."""
    good = row(work("own_good"))
    assert good.returncode == 0, good.stderr
    path, rec = recipe("m1_space_cut.toml")
    bad = row(work("own_bad"), path)
    assert bad.returncode == 1, f"damaged row exit {bad.returncode}"
    assert rec["expect"]["own_drc"] in bad.stderr, bad.stderr
    return "clean / " + rec["expect"]["own_drc"] + " caught"


def test_kit_drc():
    """Kit DRC: 0 on pfal_buf_x1 between two adb_tap; the M1.b recipe is caught by rule name."""
    g = work("drc_good")
    assert row(g).returncode == 0
    path, rec = recipe("m1_space_cut.toml")
    b = work("drc_bad")
    row(b, path)
    jobs = {
        "good": (os.path.join(g, ROW_NAME + ".gds"), os.path.join(g, "run")),
        "bad": (os.path.join(b, ROW_NAME + ".gds"), os.path.join(b, "run")),
    }
    with cf.ThreadPoolExecutor(2) as ex:
        res = {k: ex.submit(kit.drc, gds, ROW_NAME, rd) for k, (gds, rd) in jobs.items()}
        res = {k: f.result() for k, f in res.items()}
    good, gs = res["good"]
    bad, _ = res["bad"]
    assert sum(good.values()) == 0, f"kit DRC on the good row: {dict(good)}"
    want = rec["expect"]["kit_drc"]
    assert bad.get(want, 0) >= 1, f"kit DRC missed {want} on the damaged row: {dict(bad)}"
    return f"0 violations ({gs:.0f} s); damaged: {dict(bad)}"


def test_kit_drc_tap_alone():
    """adb_tap is a complete cell: kit DRC clean on its own."""
    d = work("drc_tap")
    etch("cell", "adb_tap", "--out", d, check=True)
    counts, secs = kit.drc(os.path.join(d, "adb_tap.gds"), "adb_tap", os.path.join(d, "run"))
    assert sum(counts.values()) == 0, dict(counts)
    return f"0 violations ({secs:.0f} s)"


def test_kit_lvs():
    """Kit LVS of the row against the hand-written CDL matches; the contact recipe breaks it."""
    g = work("lvs_good")
    assert row(g).returncode == 0
    path, rec = recipe("y_contact_removed.toml")
    b = work("lvs_bad")
    row(b, path)
    verdicts = {}
    for k, d in (("good", g), ("bad", b)):
        verdicts[k] = kit.lvs(os.path.join(d, ROW_NAME + ".gds"), os.path.join(d, ROW_NAME + ".cdl"), ROW_NAME,
                              os.path.join(d, "run"))[0]
    assert verdicts["good"] == "match", verdicts
    assert verdicts["bad"] == rec["expect"]["lvs"], verdicts
    return f"good: {verdicts['good']}, damaged: {verdicts['bad']}"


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
    assert rc == 0 and "MACRO pfal_buf_x1 2880 7560 AdbSite 7" in txt, txt[-800:]
    assert out["bad"][0] != 0 and "MACRO pfal_buf_x1" not in out["bad"][1], "a broken LEF was accepted"
    return "read: 2.88 x 7.56, AdbSite, 7 pins; damaged copy rejected"


TESTS = [
    test_cell_views_fast,
    test_gds_is_deterministic,
    test_cli_errors,
    test_own_checker,
    test_lef_in_openroad,
    test_kit_drc,
    test_kit_drc_tap_alone,
    test_kit_lvs,
]


def main():
    global A
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "test"))
    ap.add_argument("-k", help="run only tests whose name contains this")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    A = ap.parse_args()
    os.makedirs(A.work, exist_ok=True)
    tests = [t for t in TESTS if not A.k or A.k in t.__name__]
    t0 = time.time()
    failed = 0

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
            print(f"[{k}/{len(tests)}] {'PASS' if ok else 'FAIL'} {t.__name__} ({secs:.1f} s): {msg}", flush=True)
    print(f"{len(tests) - failed} passed, {failed} failed, {time.time() - t0:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
