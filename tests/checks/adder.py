"""Issue 14, the 4-bit pipelined ECRL ripple-carry adder as a block (reports/adder.md): placed and
pre-wired by etchphase chain --adder (src/block.rs from src/adder.rs's description), routed by
OpenROAD, merged, kit DRC and LVS (flow/chain/run.py --adder); the planted carry cut caught by LVS
against the good netlist. (The system simulation of the adder takes minutes per run: make
adder-system, not here.)"""
import concurrent.futures as cf
import json
import os
import subprocess
import sys


def _run(out, *extra):
    return subprocess.run([sys.executable, os.path.join(H.ROOT, "flow", "chain", "run.py"), "--adder", "4", "--family",
                           "ecrl", "--out", out, "--bin", H.A.bin, "--threads", "1", *extra], capture_output=True, text=True)


def test_adder_block():
    """adder4_ecrl end to end: OpenROAD routes its data nets with 0 violations, the merged GDS has 0
    kit DRC violations (--no_density) and matches its CDL (written from the description) in the
    kit's LVS (the verdict from the log's match line), its LEF's pins lie on the GDS's pins. The
    same block with the carry into bit 2 cut (--fault-carry-cut 2, planted) must fail LVS against
    the good CDL, and match its own (faulty) CDL: the mismatch is the cut, not a broken layout."""
    d = H.work("adder_block")
    good, cut = os.path.join(d, "good"), os.path.join(d, "cut2")
    with cf.ThreadPoolExecutor(2) as ex:
        fg = ex.submit(_run, good)
        fc = ex.submit(_run, cut, "--fault-carry-cut", "2", "--no-signoff")
        g, c = fg.result(), fc.result()
    assert g.returncode == 0, g.stdout[-1500:] + g.stderr[-600:]
    with open(os.path.join(good, "summary.json")) as f:
        s = json.load(f)
    assert s["route_violations"] == 0 and s["drc_violations"] == 0 and s["lvs"] == "match", s
    assert s["lef"]["lef_vs_gds"] == "ok", s["lef"]
    assert c.returncode == 0, c.stdout[-1500:] + c.stderr[-600:]
    gds = os.path.join(cut, "adder4_ecrl.gds")
    with open(os.path.join(cut, "adder4_ecrl.cdl")) as f:
        assert "c2_cut" in f.read(), "the planted cut is not in the faulty block's CDL"
    vs_good, _ = H.kit.lvs(gds, os.path.join(good, "adder4_ecrl.cdl"), "adder4_ecrl", os.path.join(cut, "lvs_vs_good"))
    vs_own, _ = H.kit.lvs(gds, os.path.join(cut, "adder4_ecrl.cdl"), "adder4_ecrl", os.path.join(cut, "lvs_vs_own"))
    assert vs_good == "mismatch", f"carry cut at bit 2 not caught: LVS against the good CDL says {vs_good}"
    assert vs_own == "match", f"the cut block does not match its own CDL ({vs_own}): the layout is broken elsewhere"
    w, h = s["lef"]["size_um"]
    return (f"route 0, DRC 0, LVS match, {w} x {h} um, {s['total_s']} s; carry cut at bit 2: LVS mismatch "
            f"against the good CDL (match against its own)")


TESTS = [test_adder_block]
