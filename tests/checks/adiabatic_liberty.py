"""The adiabatic and physical cells' Liberty (lib/liberty/etchphase_adiabatic_*.lib,
flow/liberty/adiabatic_lib.py, docs/liberty-adiabatic.md): regeneration equals the committed files;
OpenSTA times a four-phase pipeline through every adiabatic logic cell with the Liberty's numbers;
yosys reads every Liberty with a netlist of every cell; planted faults (tests/cases/adiabatic_liberty/)
each make their check fail."""
import json
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(H.ROOT, "flow", "liberty"))
import adiabatic_check as AC  # noqa: E402
import adiabatic_lib as AL  # noqa: E402

CASES = os.path.join(H.ROOT, "tests", "cases", "adiabatic_liberty")
LIB_DIR = os.path.join(H.ROOT, "lib", "liberty")


def faults():
    with open(os.path.join(CASES, "faults.json")) as f:
        return json.load(f)


def remove_pc_arcs(text, cell):
    """The cell's Y and Y_N without their timing groups related to PC."""
    m = re.search(rf"^  cell \({cell}\) \{{.*?^  \}}\n", text, re.S | re.M)
    assert m, f"no cell {cell} in the Liberty"
    block = m.group(0)
    new = re.sub(r"\n      timing \(\) \{\n        related_pin : \"PC\";\n        timing_type : (rising|falling)_edge;"
                 r".*?\n      \}(?=\n)", "", block, flags=re.S)
    assert new.count("_edge;") == 0 and block.count("_edge;") == 4, f"{cell}: PC arcs not found as written"
    return text.replace(block, new)


def expect_all(errs, wanted, what):
    for w in wanted:
        assert any(w in e for e in errs), f"{what}: no finding with {w!r}; got {errs[:4]}"


def test_adiabatic_liberty():
    """Committed Liberty == regeneration; STA paths through every adiabatic cell at 3 corners with
    the Liberty's delays; yosys reads each; every planted fault fails its check."""
    d = H.work("adiabatic_liberty")
    t0 = time.time()
    fx = faults()
    notes = []
    # 1. regeneration into a fresh folder equals the committed files
    errs = AC.run_regen(LIB_DIR, os.path.join(d, "regen"), etch=H.A.bin)
    assert not errs, "; ".join(errs)
    gen = os.path.join(d, "regen", "lib")
    # bad input: a table without its pin figures -> exit 2, one line naming the file
    bad_char = os.path.join(d, "bad_char")
    shutil.copytree(os.path.join(H.ROOT, "lib", "char"), bad_char)
    pins = os.path.join(bad_char, "adiabatic_pins.csv")
    with open(pins) as f:
        rows = [l for l in f if not l.startswith("pfal_or2_x1,fast,")]
    with open(pins, "w") as f:
        f.writelines(rows)
    p = subprocess.run([sys.executable, os.path.join(H.ROOT, "flow/liberty/adiabatic_lib.py"), "--char-dir", bad_char,
                        "--out-dir", os.path.join(d, "bad_out"), "--work", os.path.join(d, "bad_views"),
                        "--bin", H.A.bin], capture_output=True, text=True)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "adiabatic_pins.csv" in lines[0] and "pfal_or2_x1" in lines[0], \
        f"missing rows: exit {p.returncode}, {p.stderr}"
    assert not os.path.exists(os.path.join(d, "bad_out")), "a file was written from bad input"
    # 2. OpenSTA at every corner (10 MHz; typ also at 1 MHz) on the committed Liberty
    delays = []
    for corner in AL.CORNERS:
        for f in ([10, 1] if corner == "typ" else [10]):
            errs, summ = AC.run_sta(LIB_DIR, corner, f, os.path.join(d, "sta"))
            assert not errs, "; ".join(errs[:6])
            assert all(i in summ and "max" in summ[i] and "min" in summ[i] for i, _, _ in AC.PIPE), summ
            u5 = summ["u5"]["max"]
            delays.append(f"{corner} {f} MHz u5 {u5[0]:.3f} ns slack {u5[1]:.3f}")
    # 3. yosys reads each corner's Liberty with a netlist of every cell
    for corner in AL.CORNERS:
        errs = AC.run_yosys(LIB_DIR, corner, os.path.join(d, "yosys"))
        assert not errs, "; ".join(errs)
    # planted faults
    for fl in fx["lib"]:
        fd = os.path.join(d, "fault_" + fl["name"])
        os.makedirs(fd)
        for corner in AL.CORNERS:
            shutil.copy(os.path.join(gen if fl["name"] == "pc_arc_removed" else LIB_DIR, AC.lib_name(corner)), fd)
        path = os.path.join(fd, AC.lib_name(fl["corner"]))
        text = open(path).read()
        if fl["name"] == "pc_arc_removed":
            with open(path, "w") as f:
                f.write(remove_pc_arcs(text, fl["cell"]))
            errs, _ = AC.run_sta(fd, fl["corner"], 10, os.path.join(fd, "sta"))
        else:
            m = re.search(rf"cell \({fl['cell']}\).*?pin \(Y\).*?cell_rise \(\w+\) \{{.*?values \( \\\n\s+\"([-\d.]+)", text, re.S)
            v = float(m.group(1))
            text = text[:m.start(1)] + AL.fmt(v * 1.01) + text[m.end(1):]
            with open(path, "w") as f:
                f.write(text)
            errs = AC.run_regen(fd, os.path.join(fd, "regen"), etch=H.A.bin)
        expect_all(errs, fl["expect"], fl["name"])
        notes.append(f"{fl['name']}: {len(errs)} finding(s)")
    for fl in fx["sdc"]:
        errs, _ = AC.run_sta(LIB_DIR, "typ", 10, os.path.join(d, "fault_" + fl["name"]), offsets=fl["offsets"])
        expect_all(errs, fl["expect"], fl["name"])
        notes.append(f"{fl['name']}: {len(errs)} finding(s)")
    # every logic cell is timed: the pipeline without its ECRL xor3 stage is caught
    errs = AC.check_coverage(pipe=[p for p in AC.PIPE if p[1] != "ecrl_xor3_x1"])
    assert any("ecrl_xor3_x1: not in the STA pipeline" in e for e in errs), f"coverage: {errs}"
    assert not AC.check_coverage(), AC.check_coverage()
    notes.append(f"pipeline without ecrl_xor3_x1: {len(errs)} finding(s)")
    errs = AC.run_yosys(LIB_DIR, "typ", os.path.join(d, "fault_yosys"), netlist=os.path.join(CASES, "yosys_bad_pin.v"))
    assert errs and "Z" in errs[0], f"yosys_bad_pin: {errs}"
    notes.append("yosys_bad_pin: rejected")
    return f"regen equal; STA {'; '.join(delays)}; yosys 3 corners; faults: {', '.join(notes)} ({time.time() - t0:.0f} s)"


TESTS = [test_adiabatic_liberty]
