"""The CMOS interface cells' function after extraction (issue 20): cmos_icg, cmos_clkmux2, if_sync and
if_sense drawn and extracted with Magic by this test (checked against cdl/), simulated in ngspice at
typ and slow on flow/liberty/function_stimulus.py's stimulus (an exhaustive part and RANDOM random
slots or cycles from a fixed seed; CMOS inputs through two kit sg13g2_buf_1, phase-shaped inputs
as 5 ns trapezoids), against lib/verilog/etchphase_cmos.v in Icarus on the same stimulus, window
by window (flow/liberty/check_function.py: changes between the 0.2 / 0.8 VDD bands and the band at
each window's end must equal the model's; a value between the bands or a runt fails).

Planted, each must fail at both corners: the model faults of tests/cases/cmos_function/model_faults.toml
against the good extraction; the damaged layouts of tests/cases/cmos_function/layout/*.toml, drawn,
extracted and simulated; and a stimulus that breaks if_sync's timing rule (D changing on PC's falling
ramp), which must show a runt (the glitch detection is seen to work). The heavier run: make cmos-function.
"""
import glob
import json
import os
import subprocess
import sys
import tomllib

# H: the harness (tests/flow_tests.py), set by the loader before this module runs

CELLS = ["cmos_icg", "cmos_clkmux2", "if_sync", "if_sense"]
CORNERS = ["typ", "slow"]
RANDOM = 32
STIMULUS_FAULT = "if_sync_d_on_falling_ramp"


def test_cmos_function():
    """Extracted CMOS cells equal their Verilog models window by window at typ and slow; every
    planted model fault, damaged layout and the broken stimulus fail."""
    d = H.work("cmos_function")
    cells = os.path.join(d, "cells")
    for c in CELLS:
        H.etch("cell", c, "--out", cells, check=True)
    ex = H.extract(cells, CELLS, os.path.join(d, "extract"))
    assert ex.returncode == 0, f"extraction check against cdl/: {ex.stdout[-1000:]}{ex.stderr[-600:]}"
    cases = os.path.join(H.ROOT, "tests", "cases", "cmos_function")
    layouts = sorted(glob.glob(os.path.join(cases, "layout", "*.toml")))
    assert len(layouts) >= 2, f"planted layouts missing: {layouts}"
    out = os.path.join(d, "run")
    args = [sys.executable, os.path.join(H.ROOT, "flow", "liberty", "check_function.py"), "--corners", ",".join(CORNERS),
            "--random", str(RANDOM), "--extract", os.path.join(d, "extract"), "--out", out, "--bin", H.A.bin,
            "--jobs", str(min(3, max(1, H.A.jobs))), "--model", os.path.join(H.ROOT, "lib", "verilog", "etchphase_cmos.v"),
            "--model-faults", os.path.join(cases, "model_faults.toml"), "--stimulus-fault", STIMULUS_FAULT]
    for r in layouts:
        args += ["--damage", r]
    logs = H.work("cmos_function_logs")
    with open(os.path.join(logs, "out"), "w") as fo, open(os.path.join(logs, "err"), "w") as fe:
        p = subprocess.Popen(args, stdout=fo, stderr=fe)
        _, status, ru = os.wait4(p.pid, 0)   # the child's CPU with its reaped ngspice, iverilog, magic
    rc = os.waitstatus_to_exitcode(status)
    stdout, stderr = (open(os.path.join(logs, k)).read() for k in ("out", "err"))
    assert rc == 0, f"check_function.py exited {rc}: {stdout[-2500:]}{stderr[-1500:]}"
    with open(os.path.join(out, "result.json")) as f:
        res = json.load(f)
    assert not res["failed"], res["failed"]
    counts = []
    for c in CELLS:
        cr = res["cells"][c]
        assert cr["windows"] >= RANDOM + 16, f"{c}: {cr['windows']} windows"
        for k in CORNERS:
            r = cr[k]
            for o in cr["outputs"]:
                ng, vl = r["ngspice"][o].split(), r["verilog"][o].split()
                assert len(ng) == len(vl) == cr["windows"] and ng == vl, f"{c} {k} {o}: streams not compared or differ"
                assert {"0", "1"} <= {t[-1] for t in ng} and any(t[0] != "0" for t in ng), \
                    f"{c} {k} {o}: the output never moved ({ng[:20]}...)"
            assert not r["differ"]
        counts.append(f"{c} {cr['windows']}x{len(cr['outputs'])}")
    caught = []
    for kind, items in (("model_faults", res["model_faults"]), ("damaged", res["damaged"]),
                        ("stimulus_faults", res["stimulus_faults"])):
        assert items, f"no {kind} were run"
        for name, v in items.items():
            n = {k: sum(v["differ"].get(k, {}).values()) for k in CORNERS}
            assert v["caught"] and all(n.values()), f"{kind} {name} not caught at every corner: {n}"
            caught.append(f"{name} {'/'.join(str(n[k]) for k in CORNERS)}")
    with open(os.path.join(cases, "model_faults.toml"), "rb") as f:
        assert len(res["model_faults"]) == len(tomllib.load(f)["fault"])
    assert len(res["damaged"]) == len(layouts) and STIMULUS_FAULT in res["stimulus_faults"]
    cpu = ru.ru_utime + ru.ru_stime
    return (f"windows x outputs per corner: {', '.join(counts)} (typ, slow: all equal); caught (windows differing "
            f"typ/slow): {', '.join(caught)}; {cpu:.0f} s CPU")


TESTS = [test_cmos_function]
