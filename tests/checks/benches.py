"""The benches (issue 20): one ngspice thread per run, fixed seeds.

test_benches_scan reads flow/, tests/, src/, Cargo.toml and the Makefile with tests/benchscan.py (the
rules are listed there): no .spiceinit written but through flow/spiceinit.py's write() with one
thread, no thread count above one, no ngspice run where no write() prepared the folder, no
pseudo-random pattern without a fixed seed. Each planted case of tests/cases/benches/ must trip
exactly the rules its `expect:` line names (good_bench.py, none). test_benches_one_thread_runtime
proves it on a real bench: the .spiceinit that flow/extract/sanity.py writes begins with
`set num_threads=1` and ngspice itself reads 1 there; two planted benches, run for real, fail it.
"""
import glob
import os
import re
import subprocess
import sys

import benchscan  # tests/, the harness's own folder (sys.path[0] of tests/flow_tests.py)
sys.path.insert(0, os.path.join(H.ROOT, "flow"))
import spiceinit  # noqa: E402

PLANTED = os.path.join(H.ROOT, benchscan.PLANTED)
MUST_PLANT = ["copy_kit_spiceinit.py", "spiceinit_threads_2.py", "unseeded_randint.py", "good_bench.py"]


def one_thread(folder):
    """The folder's .spiceinit begins with `set num_threads=1` and ngspice reads num_threads 1
    there; otherwise an AssertionError. -> what ngspice read."""
    with open(os.path.join(folder, ".spiceinit")) as f:
        first = f.readline().strip()
    seen = spiceinit.probe(folder)
    assert first == "set num_threads=1" and seen == "1", \
        f"{folder}: .spiceinit begins {first!r}, ngspice reads num_threads={seen!r} (want 1)"
    return seen


def _expected(path):
    with open(path) as f:
        m = re.search(r"expect:(.*)", f.read())
    assert m, f"{path}: no expect: line"
    return {r.strip() for r in m.group(1).split(",") if r.strip()}


def test_benches_one_thread_runtime():
    """pfal_buf_x1 drawn, extracted, and simulated by flow/extract/sanity.py (exit 0): its folder's
    .spiceinit begins with `set num_threads=1` and ngspice reads num_threads=1 there. The planted
    benches copy_kit_spiceinit.py (the kit's file copied: nothing set, ngspice's two threads) and
    spiceinit_threads_2.py (write(..., threads=2)), run for real, fail the same check."""
    d = H.work("benches_runtime")
    H.etch("cell", "pfal_buf_x1", "--out", os.path.join(d, "cells"), check=True)
    ex = H.extract(os.path.join(d, "cells"), ["pfal_buf_x1"], os.path.join(d, "extract"))
    assert ex.returncode == 0, f"extraction: {ex.stdout[-600:]}{ex.stderr[-600:]}"
    out = os.path.join(d, "sanity")
    p = subprocess.run([sys.executable, os.path.join(H.ROOT, "flow", "extract", "sanity.py"), "--extract-dir",
                        os.path.join(d, "extract"), "--cell", "pfal_buf_x1", "--out", out], capture_output=True, text=True)
    assert p.returncode == 0, f"sanity.py: exit {p.returncode}: {p.stdout[-600:]}{p.stderr[-600:]}"
    good = one_thread(out)
    caught = []
    for name in ("copy_kit_spiceinit.py", "spiceinit_threads_2.py"):
        f = os.path.join(d, name[:-3])
        r = subprocess.run([sys.executable, "-B", os.path.join(PLANTED, name), f], capture_output=True, text=True)  # -B: nothing written into tests/cases
        assert r.returncode == 0 and "v(b) = 6" in r.stdout, f"planted {name} did not run: {r.stdout[-300:]}{r.stderr[-300:]}"
        try:
            one_thread(f)
        except AssertionError:
            caught.append(f"{name} (ngspice reads {spiceinit.probe(f)!r})")
            continue
        raise AssertionError(f"planted {name}: its .spiceinit passed the one-thread check")
    return f"sanity.py's folder: num_threads={good} as ngspice reads it; planted caught: {', '.join(caught)}"


def test_benches_scan():
    """No finding in flow/, tests/ (less the planted cases), src/, Cargo.toml, Makefile; the scan
    sees the benches (at least 10 ngspice runs on decks and 10 spiceinit.write calls); each planted
    case trips exactly the rules of its `expect:` line."""
    found, seen = benchscan.scan(benchscan.files_under(benchscan.DEFAULT))
    assert not found, f"{len(found)} finding(s): " + "; ".join(f"{p}:{l}: {r}: {t}" for p, l, r, t in found[:12])
    assert seen["ngspice starts"] >= 10 and seen["spiceinit.write calls"] >= 10, f"the scan missed the benches: {seen}"
    planted = sorted(p for p in glob.glob(os.path.join(PLANTED, "*")) if os.path.isfile(p))
    names = [os.path.basename(p) for p in planted]
    assert all(n in names for n in MUST_PLANT), f"planted cases missing: {set(MUST_PLANT) - set(names)}"
    prep = benchscan.preparers()
    rules = set()
    for path in planted:
        want = _expected(path)
        got, _ = benchscan.scan([os.path.relpath(path, H.ROOT)], prep=prep)
        assert {r for _, _, r, _ in got} == want, \
            f"{os.path.basename(path)}: flagged {sorted({r for _, _, r, _ in got})}, want {sorted(want)}: {got}"
        rules |= want
    return (f"{seen['files']} files clean ({seen['ngspice starts']} ngspice runs on decks, "
            f"{seen['spiceinit.write calls']} spiceinit.write calls, {seen['fixed seeds']} fixed seed(s)); "
            f"{len(planted)} planted cases, {len(rules)} rules tripped as expected")


TESTS = [test_benches_one_thread_runtime, test_benches_scan]
