"""A wrong kit (issue 20). PDK_ROOT naming a folder `nokit` stops every command that reads the kit
with one line naming PDK_ROOT and the path, exit 2, before any work: the etchphase commands (the
tool's one check, src/tech.rs check_kit), the flow scripts it runs when they are run directly
(flow/pdk.py check), and the Make goals that read the kit (the Makefile's guard, flow/chip/chip.mk
included). And the tool uses ihp-sg13g2 whatever $PDK says: the machine sets PDK to another kit, and
the kit's .spiceinit builds its OSDI paths from $PDK.

Planted here: PDK_ROOT=<work>/nokit (an empty folder), <work>/gone/nokit (no such path),
<work>/half/nokit (an empty ihp-sg13g2 folder inside: no rule data); PDK=nokit in the environment;
tests/cases/nokit/op.sp (a one-device deck that fails beside the kit's .spiceinit under PDK=nokit).
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(H.ROOT, "flow"))
import pdk  # noqa: E402  (the kit's location and the kit tools' environment)
import spiceinit  # noqa: E402  (the kit's .spiceinit for a deck folder, one thread)

# Every etchphase command that reads the kit; OUT stands for the output folder.
COMMANDS = [
    ["cell", "pfal_buf_x1", "--out", "OUT"],
    ["cell", "--all", "--out", "OUT"],
    ["array", "--all", "--out", "OUT"],
    ["row", "--cells", "adb_tap,pfal_buf_x1,adb_tap", "--name", "nokit_row", "--out", "OUT"],
    ["signoff-set", "--out", "OUT"],
    ["char", "--cells", "pfal_buf_x1", "--freqs", "10", "--out", "OUT"],
    ["chain", "--stages", "8", "--out", "OUT"],
    ["chain", "--adder", "4", "--out", "OUT"],
    ["chip", "--pads", "--seal", "--out", "OUT"],
    ["pcg", "eq2"],
    ["rules"],
]
# Make goals that read the kit: the cells, their sign-off and extraction, the characterisation, the
# chain, the CMOS library, and chip.mk's chip and chip-io-lvs.
MAKE_GOALS = ["cells", "drc", "extract", "char", "chain8", "lib", "chip", "chip-io-lvs"]


def _roots(d):
    """The planted kit roots: {name: (PDK_ROOT, what the line must name)}."""
    empty = os.path.join(d, "nokit")
    os.makedirs(empty)
    half = os.path.join(d, "half", "nokit")
    os.makedirs(os.path.join(half, pdk.NAME))
    return {"empty": (empty, os.path.join(empty, pdk.NAME)),
            "missing": (os.path.join(d, "gone", "nokit"), os.path.join(d, "gone", "nokit", pdk.NAME)),
            "half": (half, "sg13g2_tech_default.json")}


def _nokit_line(p, what, root, names):
    line = H.one_line(p, what, 2, f"PDK_ROOT={root}", names)
    assert "no IHP SG13G2 kit" in line, f"{what}: {line!r}"
    return line


def test_nokit_commands():
    """Every etchphase command that reads the kit, with each planted PDK_ROOT: exit 2, one line naming
    PDK_ROOT, its path and what is missing; a new --out folder is not made, an existing one keeps its
    files byte for byte, the caller's folder gains nothing. The same for flow/pcg/eq2.py,
    flow/chip/chip.py and flow/char/char.py run directly. Controls: `cell --list` (reads no kit)
    runs under nokit, and `rules` runs with the real kit."""
    d = H.work("nokit_commands")
    roots = _roots(d)
    caller = os.path.join(d, "caller")
    prev = os.path.join(caller, "prev")
    os.makedirs(prev)
    with open(os.path.join(prev, "MARK"), "w") as f:
        f.write("a previous run's file\n")
    before = H.snapshot(caller)
    bin_ = os.path.abspath(H.A.bin)
    runs = 0
    for key, (root, names) in roots.items():
        env = {"PDK_ROOT": root}
        for cmd in COMMANDS:
            outs = ["new/out", prev] if "OUT" in cmd else [None]
            for out in outs:
                args = [out if a == "OUT" else a for a in cmd]
                p = H.run_cmd([bin_, *args], cwd=caller, env=env, timeout=600)
                _nokit_line(p, f"etchphase {' '.join(args)} ({key})", root, names)
                runs += 1
        scripts = [
            [os.path.join(H.ROOT, "flow", "pcg", "eq2.py")],
            [os.path.join(H.ROOT, "flow", "chip", "chip.py"), "build", "--pads", "--seal", "--out", "new/out", "--bin", bin_],
            [os.path.join(H.ROOT, "flow", "char", "char.py"), "--cells", "pfal_buf_x1", "--out", "new/out"],
        ]
        for s in scripts:
            p = H.run_cmd(["python3", *s], cwd=caller, env=env, timeout=600)
            _nokit_line(p, f"{os.path.relpath(s[0], H.ROOT)} ({key})", root, names)
            runs += 1
        after = H.snapshot(caller)
        assert sorted(os.listdir(caller)) == ["prev"], f"{key}: the caller's folder holds {sorted(os.listdir(caller))}"
        assert after == before, f"{key}: the existing output folder changed: {sorted(set(after) ^ set(before))}"
    # Controls: a command that reads no kit runs under nokit; the real kit passes the check.
    p = H.run_cmd([bin_, "cell", "--list"], cwd=caller, env={"PDK_ROOT": roots["empty"][0]})
    assert p.returncode == 0 and "pfal_buf_x1" in p.stdout, f"cell --list under nokit: exit {p.returncode}: {p.stderr[-300:]}"
    p = H.run_cmd([bin_, "rules"], cwd=caller, env={"PDK_ROOT": pdk.PDK_ROOT})
    assert p.returncode == 0 and pdk.MARK in p.stdout, f"rules with the kit: exit {p.returncode}: {p.stderr[-300:]}"
    return f"{runs} runs under {len(roots)} wrong kits: exit 2, one line each, nothing made or changed"


def test_nokit_make():
    """`make GOAL` with each planted PDK_ROOT, for goals that read the kit (the Makefile's and
    chip.mk's): exit 2, the one line `Makefile:N: *** PDK_ROOT=<path>: ... Stop.` and nothing on
    stdout (no recipe started). Controls: goals that read no kit (`make -n clean`, `make -n unmet`)
    pass under nokit; `make -n cells` passes with the real kit."""
    d = H.work("nokit_make")
    roots = _roots(d)
    # make's own environment from a calling make (make test) would add directory lines.
    base = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def make(*args, root):
        return subprocess.run(["make", "--no-print-directory", *args], cwd=H.ROOT, capture_output=True, text=True,
                              env=dict(base, PDK_ROOT=root), timeout=600)

    runs = 0
    for key, (root, names) in roots.items():
        for goal in MAKE_GOALS:
            p = make(goal, root=root)
            line = _nokit_line(p, f"make {goal} ({key})", root, names)
            assert re.fullmatch(r"Makefile:\d+: \*\*\* PDK_ROOT=.*\.  Stop\.", line), f"make {goal} ({key}): {line!r}"
            assert not p.stdout.strip(), f"make {goal} ({key}) started work: {p.stdout[-300:]}"
            runs += 1
        for goal in ("clean", "unmet"):
            p = make("-n", goal, root=root)
            assert p.returncode == 0 and not p.stderr.strip(), f"make -n {goal} ({key}): exit {p.returncode}: {p.stderr[-300:]}"
    p = make("-n", "cells", root=pdk.PDK_ROOT)
    assert p.returncode == 0 and "cell --all" in p.stdout, f"make -n cells with the kit: exit {p.returncode}: {p.stderr[-300:]}"
    return f"{runs} make runs under {len(roots)} wrong kits stopped in one line; kit-free goals and the real kit pass"


def test_nokit_pdk_env():
    """The tool uses ihp-sg13g2 whatever $PDK says: `etchphase pcg eq2` (ngspice on pcg_drv's
    operating point) and flow/pcg/eq2.py run directly, with PDK=nokit in the environment, exit 0 with
    the same output as with PDK=ihp-sg13g2. Planted: tests/cases/nokit/op.sp beside the kit's
    .spiceinit fails in ngspice under PDK=nokit (the OSDI models are not found), and runs in the
    flows' environment (flow/pdk.py env()) made from that same environment."""
    d = H.work("nokit_pdk_env")
    bin_ = os.path.abspath(H.A.bin)
    eq2 = os.path.join(H.ROOT, "flow", "pcg", "eq2.py")
    runs = {}
    for pdk_name in (pdk.NAME, "nokit"):
        for what, cmd in (("etchphase pcg eq2", [bin_, "pcg", "eq2"]), ("eq2.py", ["python3", eq2])):
            p = H.run_cmd(cmd, cwd=d, env={"PDK": pdk_name})
            assert p.returncode == 0 and "f0 full form" in p.stdout, f"{what} under PDK={pdk_name}: exit {p.returncode}: {p.stderr[-600:]}"
            runs[(what, pdk_name)] = p.stdout
    for what in ("etchphase pcg eq2", "eq2.py"):
        assert runs[(what, "nokit")] == runs[(what, pdk.NAME)], f"{what}: PDK=nokit changed the output"
    f0 = re.search(r"f0 full form.*= ([\d.]+) MHz", runs[("etchphase pcg eq2", "nokit")]).group(1)
    # The planted case: a deck run by hand beside the kit's .spiceinit, under PDK=nokit.
    deck = os.path.join(d, "op")
    os.makedirs(deck)
    shutil.copy(os.path.join(H.ROOT, "tests", "cases", "nokit", "op.sp"), deck)
    spiceinit.write(deck)
    wrong = dict(os.environ, PDK="nokit", OMP_NUM_THREADS="1")
    bad = subprocess.run(["ngspice", "-b", "op.sp"], cwd=deck, env=wrong, capture_output=True, text=True, timeout=600)
    out = bad.stdout + bad.stderr
    assert bad.returncode != 0 and "/nokit/libs.tech/ngspice/osdi" in out, \
        f"PDK=nokit beside the kit's .spiceinit ran (exit {bad.returncode}): the planted case is not one: {out[-600:]}"
    good = subprocess.run(["ngspice", "-b", "op.sp"], cwd=deck, env=pdk.env(wrong), capture_output=True, text=True, timeout=600)
    amps = re.search(r"-i\(v1\) = ([-+\d.e]+)", good.stdout)
    assert good.returncode == 0 and amps and float(amps.group(1)) > 0, f"op.sp in pdk.env(): exit {good.returncode}: {good.stdout[-600:]}"
    return f"eq2 under PDK=nokit: f0 {f0} MHz, same output as under {pdk.NAME}; op.sp fails under PDK=nokit, runs in pdk.env()"


TESTS = [test_nokit_commands, test_nokit_make, test_nokit_pdk_env]
