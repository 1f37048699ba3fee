"""Issue 13, the whole-system energy comparison (reports/chain.md, make chain-system): a light
convergence check of the simulator options the figures are taken with, on the kit register side
(the heavy runs, both sides at 32 stages, are make chain-system's)."""
import concurrent.futures as cf
import json
import os
import subprocess
import sys

CMOS_REG = os.path.join("flow", "chain", "cmos_reg.py")


def _run(*args):
    return subprocess.run([sys.executable, os.path.join(H.ROOT, CMOS_REG), *args], cwd=H.ROOT,
                          capture_output=True, text=True)


def test_chain_energy_convergence():
    """A 4-flip-flop kit register (sg13g2_dfrbp_1, placed, CTS, routed by OpenROAD; kit LVS match;
    Magic extraction) passes the pseudo-random pattern with the options `conv` and `half` (reltol
    and the largest step halved), and its energy per cycle moves by less than 1 % between them. The
    same comparison against ngspice's default options (reltol 1e-3) must exceed 1 %: the check
    catches an unconverged option set."""
    d = H.work("chain_energy_conv")
    b = _run("build", "--stages", "4", "--out", d, "--threads", "2")
    assert b.returncode == 0, b.stdout[-1500:] + b.stderr[-800:]
    e = {}
    opts = ("conv", "half", "default")
    with cf.ThreadPoolExecutor(3) as ex:
        runs = dict(zip(opts, ex.map(lambda o: _run("sim", "--dir", d, "--f-mhz", "8", "--bits", "8", "--opts", o,
                                                     "--out", os.path.join(d, "sim_" + o)), opts)))
    for o in opts:
        r = runs[o]
        assert r.returncode == 0, f"{o}: {r.stdout[-1500:]}{r.stderr[-800:]}"
        with open(os.path.join(d, "sim_" + o, "cmos.json")) as f:
            x = json.load(f)
        assert x["pattern_ok"], f"{o}: pattern {x['bits_right']}/{x['bits']}"
        e[o] = x["E_per_cycle_fJ"]
    moved = 100 * abs(e["half"] / e["conv"] - 1)
    off = 100 * abs(e["default"] / e["conv"] - 1)
    assert moved < 1, f"conv {e['conv']:.2f} fJ, half {e['half']:.2f} fJ: moved {moved:.2f} % (limit 1 %)"
    assert off > 1, f"the default options ({e['default']:.2f} fJ) are within 1 % of conv ({e['conv']:.2f} fJ): " \
        "the check would not catch an unconverged set"
    return (f"4 x dfrbp_1 extracted: conv {e['conv']:.2f} fJ/cycle, half {e['half']:.2f} ({moved:.2f} %), "
            f"default {e['default']:.2f} ({off:.1f} %, caught)")


TESTS = [test_chain_energy_convergence]
