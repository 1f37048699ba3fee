"""Kit fidelity (issue 16): the project's CMOS characteriser run on kit cells against the kit's
Liberty, its convergence, and planted faults (tests/cases/kit_fidelity/).

- The light check (flow/liberty/kit_fidelity.py --light: the arcs of sg13g2_inv_1, sg13g2_dfrbp_1,
  sg13g2_lgcp_1 at typ, 7x7 points each, with the related pins' passive energies): per cell, delay
  and transition median |error| < 2 %, worst < 5 %, internal power per cycle within 10 %. A figure
  that is not met passes only while reports/unmet.csv holds the kit-fidelity row (issue 16) and
  reports/kit-fidelity.json (written by `make kit-fidelity`) records that cell's figure within 10 %
  of what this run measures: an unmet figure is documented, and one that gets worse fails.
- Convergence: inv_1 and lgcp_1 again with reltol and every step limit halved: every delay,
  transition and per-cycle internal energy within 1 % of the first run.
- Planted faults: a damaged copy of the kit's Liberty (compared with the same simulation) and a
  perturbed bench (an input driver's capacitor scaled) must be rejected; a convergence pair with
  one figure moved by 2 % must be rejected.
"""
import csv
import glob
import json
import os
import re
import subprocess
import sys
import tomllib

# H: the harness (tests/flow_tests.py), set by the loader before this module runs

KF = os.path.join("flow", "liberty", "kit_fidelity.py")
CASES = os.path.join("tests", "cases", "kit_fidelity")
LIMITS = {"median": 2.0, "worst": 5.0, "power_cycle": 10.0}
CONV_CELLS = "sg13g2_inv_1,sg13g2_lgcp_1"
CONV_LIMIT = 1.0        # %


def _run(args, what):
    p = subprocess.run([sys.executable, KF] + args, cwd=H.ROOT, capture_output=True, text=True)
    if p.returncode not in (0, 1):
        raise AssertionError(f"{what}: kit_fidelity.py exit {p.returncode}: {(p.stdout + p.stderr)[-800:]}")
    return p


def _recorded():
    """-> ({cell: {figure: value}} of reports/kit-fidelity.json, whether reports/unmet.csv holds the
    kit-fidelity row of issue 16)."""
    rec = json.load(open(os.path.join(H.ROOT, "reports", "kit-fidelity.json")))["figures"]["cells"]
    with open(os.path.join(H.ROOT, "reports", "unmet.csv")) as f:
        rows = [r for r in csv.DictReader(f) if r["issue"].strip() == "16" and r["figure"].startswith("Kit fidelity")]
    return rec, bool(rows)


def judge(figs, cells=None):
    """-> list of problems: a figure beyond its limit that is not documented as unmet as it is."""
    rec, listed = _recorded()
    bad = []
    for cell, f in sorted(figs["cells"].items()):
        if cells and cell not in cells:
            continue
        for k, lim in LIMITS.items():
            v = f[k]
            if v < lim:
                continue
            r = rec.get(cell, {}).get(k)
            if not listed or r is None or r < lim or abs(v - r) > 0.1 * r:
                bad.append(f"{cell} {k} {v:.2f} % (limit {lim} %; recorded unmet: {r})")
    return bad


def _tables(path):
    return json.load(open(path))["results"]["typ"]


def conv_diffs(a, b):
    """Largest relative differences (%) between two runs' arcs: delays, transitions, per-cycle energy."""
    out = []
    for cell in sorted(set(a) & set(b)):
        ra = {r["name"]: r for r in a[cell] if r["kind"] == "arc"}
        rb = {r["name"]: r for r in b[cell] if r["kind"] == "arc"}
        for name in ra:
            ta, tb = ra[name]["tables"], rb[name]["tables"]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for i, row in enumerate(ta[k]):
                    for j, v in enumerate(row):
                        out.append((abs(100 * (tb[k][i][j] / v - 1)), f"{cell} {k} [{i}][{j}]"))
            for i in range(7):
                for j in range(7):
                    ea = ta["rise_power"][i][j] + ta["fall_power"][i][j]
                    eb = tb["rise_power"][i][j] + tb["fall_power"][i][j]
                    out.append((abs(100 * (eb / ea - 1)), f"{cell} power per cycle [{i}][{j}]"))
    return sorted(out, reverse=True)


def damage_liberty(src, dst, cell, table, factor):
    """Copy of the kit's Liberty with every value of `table` in `cell` multiplied by factor."""
    text = open(src).read()
    a = text.index(f"cell ({cell})")
    b = text.find("\n  cell (", a + 10)
    b = len(text) if b < 0 else b
    body = text[a:b]
    n = [0]

    def scale_group(m):
        n[0] += 1
        vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group(0)) * factor:.6g}", m.group(2))
        return m.group(1) + vals

    body = re.sub(r"(" + re.escape(table) + r"\s*\(\w+\)\s*\{[^}]*?values\s*\()([^;]*)", scale_group, body)
    assert n[0] > 0, f"{cell} has no {table} table in {src}"
    with open(dst, "w") as f:
        f.write(text[:a] + body + text[b:])
    return n[0]


def test_kit_fidelity():
    """The project's characteriser on kit inv_1, dfrbp_1, lgcp_1 against the kit's Liberty (typ),
    its convergence, and the planted faults of tests/cases/kit_fidelity/."""
    d = H.work("kit_fidelity")
    jobs = str(max(1, H.A.jobs))
    base = os.path.join(d, "base")
    p = _run(["--light", "--work", base, "--jobs", jobs, "--json", os.path.join(d, "base.json")], "light check")
    figs = json.load(open(os.path.join(d, "base.json")))["figures"]
    assert figs.get("points") == 3 * 4 * 49, f"points compared: {figs.get('points')}"
    bad = judge(figs)
    assert not bad, "kit fidelity: " + "; ".join(bad)
    summary = p.stdout.strip().splitlines()[0]
    # convergence: reltol and step limits halved
    conv = os.path.join(d, "converge")
    _run(["--light", "--converge", "--cells", CONV_CELLS, "--work", conv, "--jobs", jobs], "convergence run")
    diffs = conv_diffs(_tables(os.path.join(base, "tables.json")), _tables(os.path.join(conv, "tables.json")))
    assert diffs and diffs[0][0] < CONV_LIMIT, f"not converged: {diffs[:3]}"
    # planted faults
    caught = []
    bt = _tables(os.path.join(base, "tables.json"))
    moved = json.loads(json.dumps(bt))
    r = [x for x in moved["sg13g2_inv_1"] if x["kind"] == "arc"][0]
    r["tables"]["rise_power"][3][3] *= 1.02
    r["tables"]["fall_power"][3][3] *= 1.02
    dd = conv_diffs(bt, moved)
    assert dd[0][0] >= CONV_LIMIT, f"a 2 % move not caught by the convergence comparison: {dd[:1]}"
    caught.append(f"convergence pair moved 2 % ({dd[0][0]:.1f} %)")
    cases = sorted(glob.glob(os.path.join(H.ROOT, CASES, "*.toml")))
    assert len(cases) >= 2, f"planted faults missing in {CASES}"
    for case in cases:
        rec = tomllib.load(open(case, "rb"))
        name = os.path.basename(case)[:-5]
        out = os.path.join(d, name + ".json")
        if rec["kind"] == "liberty":
            lib = os.path.join(d, name + ".lib")
            src = rec["kit_lib"].replace("$PDK_ROOT", H.kit.PDK_ROOT)
            damage_liberty(src, lib, rec["cell"], rec["table"], rec["factor"])
            _run(["--tables", os.path.join(base, "tables.json"), "--kit-lib", lib, "--json", out], name)
            cells = None
        else:
            _run(["--light", "--cells", rec["cells"], "--perturb", rec["perturb"], "--work", os.path.join(d, name),
                  "--jobs", jobs, "--json", out], name)
            cells = rec["cells"].split(",")
        got = judge(json.load(open(out))["figures"], cells)
        assert got, f"{name}: planted fault not caught ({rec['description']})"
        caught.append(f"{name} ({got[0]})")
    return f"{summary}; convergence worst {diffs[0][0]:.2f} % ({diffs[0][1]}); caught: {'; '.join(caught)}"


TESTS = [test_kit_fidelity]
