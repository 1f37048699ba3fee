"""The single-height CMOS row cells abutting each other and kit cells (issue 15).

flow/klayout/cmos_array.py builds the array (every ordered pair of CMOS cells, each CMOS cell with
sg13g2_inv_1 / fill_1 / decap_4 / dfrbp_1 on both sides, every row in R0 and MX sharing rails;
kit cells referenced from the kit's GDS, checked unaltered) and runs the kit's DRC on it.
Planted faults: tests/cases/cmos_abutment/*.toml.
"""
import concurrent.futures as cf
import glob
import json
import os
import subprocess
import sys
import tomllib

# H: the harness (tests/flow_tests.py), set by the loader before this module runs.


def _run(name, *extra):
    d = H.work(name)
    out = os.path.join(d, "array")
    p = subprocess.run([sys.executable, os.path.join(H.ROOT, "flow", "klayout", "cmos_array.py"), "--bin", H.A.bin,
                        "--out", out, *extra], capture_output=True, text=True)
    summary = None
    if os.path.isfile(os.path.join(out, "summary.json")):
        with open(os.path.join(out, "summary.json")) as f:
            summary = json.load(f)
    return p, summary


def test_cmos_abutment_array():
    """Good array: full pair coverage in R0 and MX, kit cells identical to the kit's, kit DRC 0.
    Each planted fault in tests/cases/cmos_abutment/ fails as its [expect] says; a malformed fault
    file is rejected with one line and exit 2."""
    cases = sorted(glob.glob(os.path.join(H.ROOT, "tests", "cases", "cmos_abutment", "*.toml")))
    assert len(cases) >= 2, f"planted faults missing: {cases}"
    specs = {}
    for c in cases:
        with open(c, "rb") as f:
            specs[c] = tomllib.load(f)
    bad_input = os.path.join(H.work("cmos_abut_badinput"), "bad.toml")
    with open(bad_input, "w") as f:
        f.write('[fault]\nkind = "overlap"\nleft = "if_sync"\n')
    with cf.ThreadPoolExecutor(1 + len(cases)) as ex:
        good_f = ex.submit(_run, "cmos_abut_good")
        fault_f = {c: ex.submit(_run, "cmos_abut_" + os.path.basename(c)[:-5], "--fault", c,
                                *(["--no-drc"] if "kit_drc" not in specs[c]["expect"] else []))
                   for c in cases}
        bad_p, _ = _run("cmos_abut_badinput_run", "--fault", bad_input)
        good_p, good = good_f.result()
        faults = {c: f.result() for c, f in fault_f.items()}

    assert good is not None, f"no summary: {good_p.stderr[-800:]}"
    assert not good["missing_pairs"], f"pairs not placed: {good['missing_pairs']}"
    assert good["own_pairs"] == good["own_pairs_needed"] == 2 * len(good["cmos_cells"]) ** 2 > 0, good
    assert good["kit_pairs"] == good["kit_pairs_needed"] == 2 * 2 * 4 * len(good["cmos_cells"]), good
    assert not good["kit_cells_altered"], f"kit cells altered: {good['kit_cells_altered']}"
    assert good_p.returncode == 0 and good["drc_violations"] == 0, \
        f"kit DRC of the CMOS abutment array: {good['drc_violations']} [{good['drc_rules']}]"

    caught = []
    for c, (p, s) in faults.items():
        exp, name = specs[c]["expect"], os.path.basename(c)
        assert s is not None and s["fault"], f"{name}: fault not applied: {p.stderr[-500:]}"
        assert p.returncode == 1, f"{name}: exit {p.returncode}, expected 1"
        if "kit_drc" in exp:
            assert s["drc_rules"].get(exp["kit_drc"], 0) >= 1, f"{name}: kit DRC missed {exp['kit_drc']}: {s['drc_rules']}"
            caught.append(f"{name}: kit DRC {s['drc_rules']}")
        if "altered" in exp:
            assert exp["altered"] in s["kit_cells_altered"], f"{name}: altered kit cell not reported: {s['kit_cells_altered']}"
            caught.append(f"{name}: {s['kit_cells_altered']}")
        assert "kit_drc" in exp or "altered" in exp, f"{name}: [expect] names nothing to check"

    lines = [l for l in bad_p.stderr.splitlines() if l.strip()]
    assert bad_p.returncode == 2 and len(lines) == 1 and "error" in lines[0] and "Traceback" not in bad_p.stderr, \
        f"malformed fault file: exit {bad_p.returncode}, stderr {bad_p.stderr!r}"
    return (f"{len(good['cmos_cells'])} CMOS cells, {good['instances']} instances, "
            f"{good['own_pairs']} CMOS-CMOS + {good['kit_pairs']} CMOS-kit pairs, kit DRC 0 in {good['drc_s']} s; "
            + "; ".join(caught) + "; malformed fault file exit 2")


TESTS = [test_cmos_abutment_array]
