"""CMOS interface cells (issue 15): the committed Liberty against a characterisation by
simulation, and every timing arc re-simulated by an independent bench.

- check_regen.py: draw, extract and characterise the four cells in ngspice into a fresh folder at
  REGEN_CORNERS; the committed tables JSON (those corners) and .lib files must equal it after the
  documented rounding.
- check_arcs.py: every delay arc (14) and every setup/hold arc (22) of the four cells at typ,
  slow and fast, on cells drawn and extracted by this test: delays and transitions within 10 %,
  constraints passing just above and failing just below the table value.
- The planted faults of tests/cases/liberty/*.toml (a whole arc halved in the tables JSON, the
  views regenerated from it, in a copy under the work dir) must fail both.
"""
import concurrent.futures as cf
import glob
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib

# H: the harness (tests/flow_tests.py), set by the loader before this module runs

REGEN_CORNERS = "typ,slow"  # the issue asks typ and slow at least; fast: make lib-check (~1/3 of the CPU)
ARC_CORNERS = "typ,slow,fast"


def _liberty(root):
    d = os.path.join(root, "flow", "liberty")
    if d not in sys.path:
        sys.path.insert(0, d)
    import common
    return common


def plant(case, lib_src, dst, work):
    """Copy lib_src's CMOS views to dst, apply the case to the tables JSON, write the views
    from the damaged JSON with make_lib.py --from-tables. -> the damaged lib folder."""
    C = _liberty(H.ROOT)
    rec = tomllib.load(open(case, "rb"))
    tab = os.path.join(dst, "liberty", f"{C.LIBNAME}_tables.json")
    for sub in ("liberty", "lef", "verilog"):
        os.makedirs(os.path.join(dst, sub), exist_ok=True)
    for f in glob.glob(os.path.join(lib_src, "liberty", f"{C.LIBNAME}*")) + \
            [os.path.join(lib_src, "lef", f"{C.LIBNAME}.lef"), os.path.join(lib_src, "verilog", f"{C.LIBNAME}.v")]:
        shutil.copy(f, os.path.join(dst, os.path.relpath(f, lib_src)))
    data = json.load(open(tab))
    names = rec["record"] if isinstance(rec["record"], list) else [rec["record"]]
    n = 0
    for corner in rec["corners"]:
        for r in data["results"][corner][rec["cell"]]:
            if r.get("name") not in names:
                continue
            for t in rec["tables"]:
                box = r["tables"] if t in r.get("tables", {}) else r
                assert t in box, f"{case}: {rec['cell']} {r['name']} has no {t}"
                box[t] = [[v * rec["factor"] for v in row] for row in box[t]]
                n += 1
    assert n == len(names) * len(rec["tables"]) * len(rec["corners"]), f"{case}: applied {n} tables"
    with open(tab, "w") as f:
        f.write(json.dumps(data, indent=0, sort_keys=True) + "\n")
    p = subprocess.run([sys.executable, os.path.join(H.ROOT, "flow/liberty/make_lib.py"), "--from-tables", tab,
                        "--out-dir", dst, "--work", work], capture_output=True, text=True)
    assert p.returncode == 0, f"{case}: make_lib.py --from-tables: {p.stdout[-800:]}{p.stderr[-800:]}"
    for corner in rec["corners"]:
        f = f"liberty/{C.LIBNAME}_{C.CORNERS[corner][3]}.lib"
        assert open(os.path.join(dst, f)).read() != open(os.path.join(lib_src, f)).read(), \
            f"{case}: the damage did not reach {f}"
    return rec


def run(cmd):
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=H.ROOT)
    return p, time.time() - t


def test_cmos_liberty_by_simulation():
    """lib/liberty equals a fresh characterisation (ngspice) at REGEN_CORNERS; every arc of the four
    cells re-simulated by check_arcs.py's own bench at ARC_CORNERS; the planted faults fail both."""
    C = _liberty(H.ROOT)
    d = H.work("cmos_regen")
    lib = os.path.join(H.ROOT, "lib")
    try:
        cells, extract = C.fresh_cells(os.path.join(d, "cells"), os.path.join(d, "extract"))
    except SystemExit as e:
        raise AssertionError(f"drawing/extracting the CMOS cells failed ({e})")
    cases = sorted(glob.glob(os.path.join(H.ROOT, "tests", "cases", "liberty", "*.toml")))
    assert len(cases) >= 2, f"planted faults missing: {cases}"
    damaged = {}
    for case in cases:
        name = os.path.basename(case)[:-5]
        dst = os.path.join(d, "damaged", name)
        damaged[name] = (dst, plant(case, lib, dst, os.path.join(d, "damaged", name + "_work")))
    jobs = str(max(1, H.A.jobs))
    regen = [sys.executable, "flow/liberty/check_regen.py", "--corners", REGEN_CORNERS, "--out",
             os.path.join(d, "regen"), "--jobs", jobs, "--selftest"]
    arcs = [sys.executable, "flow/liberty/check_arcs.py", "--corners", ARC_CORNERS, "--out", os.path.join(d, "arcs"),
            "--cells-dir", cells, "--extract", extract, "--jobs", jobs, "--selftest"]
    for name, (dst, _) in damaged.items():
        regen += ["--damaged", dst]
        arcs += ["--damaged", os.path.join(dst, "liberty")]
    with cf.ThreadPoolExecutor(2) as ex:
        fr, fa = ex.submit(run, regen), ex.submit(run, arcs)
        (pr, tr), (pa, ta) = fr.result(), fa.result()
    for p, what in ((pr, "check_regen.py"), (pa, "check_arcs.py")):
        assert p.returncode == 0, f"{what} exited {p.returncode}: " + " | ".join(
            l for l in p.stdout.splitlines() if l.startswith(("ERROR", "regeneration", "arc check", "damaged")))[-2500:] \
            + p.stderr[-500:]
    caught = []
    for name, (dst, rec) in damaged.items():
        lr = [l for l in pr.stdout.splitlines() if l.startswith(f"damaged copy {dst}:")]
        la = [l for l in pa.stdout.splitlines() if l.startswith(f"damaged copy {os.path.join(dst, 'liberty')}:")]
        assert lr and " 0 file(s) differ" not in lr[0] and "ERROR" not in pr.stdout, \
            f"{name}: not caught by check_regen.py: {lr}"
        assert la and " 0 failing" not in la[0] and rec["expect"]["check_arcs"] in la[0], \
            f"{name}: not caught by check_arcs.py as expected ({rec['expect']['check_arcs']!r}): {la}"
        nr = lr[0].split(": ")[1].split(" file")[0]
        na = la[0].split(": ")[1].split(" failing")[0]
        caught.append(f"{name} (regen {nr} files, arcs {na} failing)")
    sr = [l for l in pr.stdout.splitlines() if l.startswith("regeneration check")][0]
    sa = [l for l in pa.stdout.splitlines() if l.startswith("arc check")][0]
    sa = sa.split(" (every row")[0]
    return f"{sr} ({tr:.0f} s); {sa} ({ta:.0f} s); caught: {', '.join(caught)}"


TESTS = [test_cmos_liberty_by_simulation]
