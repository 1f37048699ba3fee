"""Issue 15, adiabatic side: lib/char/{typ,slow}.csv against an independent re-simulation.

The full regeneration (char.py afresh at typ and slow, every field equal) is
test_char_reproduces_table in tests/flow_tests.py; this module holds the second opinion: every
adiabatic cell's energy per cycle and evaluate-to-hold delay at 10 MHz, no added load, from a
bench written apart from flow/char (flow/check/recheck_adiabatic.py), within 10 % of the table.
"""
import glob
import json
import os
import subprocess
import sys
import time

FAMILIES = {"PFAL", "ECRL", "2N-2N2P"}


def test_adiabatic_resim():
    """Every adiabatic cell of `etchphase cell --list`, drawn and extracted afresh, re-simulated
    by flow/check/recheck_adiabatic.py at typ and slow (10 MHz, 0 fF): energy per cycle and
    evaluate-to-hold delay within 10 % of lib/char. Each planted table damage of
    tests/cases/char/*.toml, applied to a copy here, fails the same compare."""
    d = H.work("resim")
    cells = [l.split()[0] for l in H.etch("cell", "--list", check=True).stdout.splitlines()
             if len(l.split()) > 1 and l.split()[1] in FAMILIES]
    assert len(cells) >= 10, f"adiabatic cells of etchphase cell --list: {cells}"
    H.etch("cell", "--all", "--out", os.path.join(d, "cells"), check=True)
    ex = H.extract(os.path.join(d, "cells"), cells, os.path.join(d, "extract"))
    assert ex.returncode == 0, f"extraction check: {ex.stdout[-800:]}{ex.stderr[-800:]}"
    script = os.path.join(H.ROOT, "flow", "check", "recheck_adiabatic.py")
    ref = os.path.join(H.ROOT, "lib", "char")
    fig = os.path.join(d, "figures.json")
    t = time.time()
    r = subprocess.run([sys.executable, script, "--extract-dir", os.path.join(d, "extract"), "--cells", ",".join(cells),
                        "--corner", "typ,slow", "--freq", "10", "--out", os.path.join(d, "run"), "--table", ref,
                        "--json", fig, "--jobs", "4"], capture_output=True, text=True)
    secs = time.time() - t
    assert r.returncode == 0, f"re-simulation against lib/char (exit {r.returncode}): {r.stderr[-1500:]}"
    with open(fig) as f:
        figs = json.load(f)["figures"]
    got = {(m["cell"], m["corner"]) for m in figs}
    assert got == {(c, k) for c in cells for k in ("typ", "slow")}, f"points simulated: {sorted(got)}"
    worst = [l for l in r.stdout.splitlines() if l.startswith("worst:")][0]
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "check"))
    import char_tables
    recipes = sorted(glob.glob(os.path.join(H.ROOT, "tests", "cases", "char", "*.toml")))
    assert len(recipes) >= 2, f"planted table damage missing: {recipes}"
    caught = []
    for rec in recipes:
        name = os.path.basename(rec)[:-5]
        dmg = os.path.join(d, "damaged", name)
        made = char_tables.damage(rec, ref, dmg)
        bad = subprocess.run([sys.executable, script, "--measured", fig, "--table", dmg], capture_output=True,
                             text=True)
        fails = [l for l in bad.stderr.splitlines() if l.startswith("RECHECK FAIL")]
        # every planted change at the re-simulated point must be among the failures
        want = [m.split() for m in made if " 10 MHz 0 fF " in m]    # "<corner> <cell> 10 MHz 0 fF <col>: a -> b"
        missed = [" ".join(w[:7]) for w in want
                  if not any(f"{w[1]} {w[0]} 10 MHz {w[6].rstrip(':')}:" in f for f in fails)]
        assert bad.returncode == 1 and want and not missed, \
            f"{name} not caught by the re-simulation: exit {bad.returncode}, missed {missed}: {bad.stderr[-600:]}"
        caught.append(f"{name}: {len(fails)} figure(s) beyond 10 %")
    return f"{len(figs)} points ({len(cells)} cells x typ, slow) in {secs:.0f} s, {worst}; " + "; ".join(caught)


TESTS = [test_adiabatic_resim]
