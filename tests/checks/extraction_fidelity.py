"""Issue 16, adiabatic extraction fidelity: the relations of reports/adiabatic-extraction.md.

pfal_buf_x1 drawn and extracted afresh (Magic C only and R+C), simulated on lib/char's bench at typ,
10 MHz, no added load, with the extraction at pre_layout=0 (c, what lib/char uses), pre_layout=1 (d)
and R+C at pre_layout=0 (e); six kit cells extracted with Magic from the kit's GDS, their input
capacitance against the kit's Liberty (flow/extract_fidelity/). check.py's relations F1-F4, K1-K2
must hold; each planted fault of tests/cases/extract_fidelity/faults.toml must break the relations
it names (the extraction with its device areas removed is simulated again and changes the energy).
"""
import copy
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib

CELL = "pfal_buf_x1"


def _run(script, *args):
    return subprocess.run([sys.executable, os.path.join(H.ROOT, "flow", "extract_fidelity", script), *args],
                          capture_output=True, text=True)


def _check(fid, kit=None):
    args = ["--fidelity", fid] + (["--kit", kit] if kit else [])
    r = _run("check.py", *args)
    tags = sorted({l.split()[2] for l in r.stderr.splitlines() if l.startswith("FIDELITY CHECK")})
    return r, tags


def test_extraction_fidelity():
    """Extraction + pre_layout=0 is the setting the kit's own Liberty agrees with; the models'
    estimate on top of it (pre_layout=1) adds > 10 % (double counting); R+C = C only within 1 %;
    converged; every planted fault of tests/cases/extract_fidelity/ breaks its relations."""
    d = H.work("extraction_fidelity")
    t0 = time.time()
    env_ok = os.path.isfile(os.path.join(H.ROOT, "target", "release", "etchphase"))
    assert env_ok, "target/release/etchphase not built"
    good = os.path.join(d, "good.json")
    r = _run("fidelity.py", "--cells", CELL, "--variants", "c,d,e", "--loads", "0", "--freq", "10",
             "--converge-variants", "c", "--work", os.path.join(d, "good"), "--json", good, "--jobs", "4")
    assert r.returncode == 0, f"fidelity.py (exit {r.returncode}): {r.stderr[-800:]}"
    kit = os.path.join(d, "kit.json")
    r = _run("kit_pincap.py", "--work", os.path.join(d, "kit"), "--json", kit)
    assert r.returncode == 0, f"kit_pincap.py (exit {r.returncode}): {r.stderr[-800:]}"
    r, tags = _check(good, kit)
    assert r.returncode == 0, f"relations broken on the good run: {r.stderr.strip()[-1200:]}"
    with open(good) as f:
        G = json.load(f)
    E = {r_["variant"]: r_["energy_fj"] for r_ in G["rows"]}
    summary = r.stdout.strip()

    with open(os.path.join(H.ROOT, "tests", "cases", "extract_fidelity", "faults.toml"), "rb") as f:
        faults = tomllib.load(f)["fault"]
    kinds = {x["kind"] for x in faults}
    assert {"extraction", "figures", "kit"} <= kinds, f"planted fault kinds: {kinds}"
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "extract_fidelity"))
    import fidelity
    caught = []
    for fl in faults:
        fd = os.path.join(d, "fault_" + fl["name"])
        os.makedirs(fd)
        fid, kf = good, kit
        if fl["kind"] == "extraction":
            src = G["extract_dir"]
            dst = os.path.join(fd, "extract")
            shutil.copytree(src, dst, ignore=shutil.ignore_patterns("work"))
            n = 0
            for name in os.listdir(dst):
                if name.endswith(".spice"):
                    p = os.path.join(dst, name)
                    with open(p) as f:
                        text = f.read()
                    bad = fidelity.strip_areas(text)
                    n += text != bad
                    with open(p, "w") as f:
                        f.write(bad + "\n")
            assert n >= 2, f"{fl['name']}: nothing to damage in {dst}"
            fid = os.path.join(fd, "bad.json")
            r = _run("fidelity.py", "--cells", CELL, "--variants", "c,d,e", "--loads", "0", "--freq", "10",
                     "--no-converge", "--extract-dir", dst, "--work", os.path.join(fd, "w"), "--json", fid, "--jobs", "4")
            assert r.returncode == 0, f"{fl['name']}: fidelity.py (exit {r.returncode}): {r.stderr[-600:]}"
            with open(fid) as f:
                Eb = {x["variant"]: x["energy_fj"] for x in json.load(f)["rows"]}
            moved = Eb["c"] / E["c"] - 1
            assert abs(moved) > 0.01, f"{fl['name']}: the damaged extraction changed the energy by only {moved * 100:+.2f} %"
        elif fl["kind"] == "figures":
            D = copy.deepcopy(G)
            for row in D["rows"]:
                if row["variant"] != fl["variant"]:
                    continue
                if "scale" in fl:
                    row["energy_fj"] *= fl["scale"]
                if "copy_from" in fl:
                    row["energy_fj"] = E[fl["copy_from"]]
                if "convergence" in fl:
                    row["convergence_rel"] = fl["convergence"]
            fid = os.path.join(fd, "bad.json")
            with open(fid, "w") as f:
                json.dump(D, f)
        else:
            with open(kit) as f:
                K = json.load(f)
            a_, b_ = fl["swap"]
            for row in K["rows"]:
                row[a_ + "_ff"], row[b_ + "_ff"] = row[b_ + "_ff"], row[a_ + "_ff"]
            kf = os.path.join(fd, "kit.json")
            with open(kf, "w") as f:
                json.dump(K, f)
        r, tags = _check(fid, kf)
        missing = [t for t in fl["expect"] if t not in tags]
        assert r.returncode == 1 and not missing, \
            f"planted fault {fl['name']} not caught (exit {r.returncode}, broken {tags}, expected {fl['expect']})"
        caught.append(f"{fl['name']}->{'/'.join(fl['expect'])}")
    return (f"{CELL} 10 MHz: c {E['c']:.4f} d {E['d']:.4f} e {E['e']:.4f} fJ; {summary}; faults caught: "
            f"{', '.join(caught)}; {time.time() - t0:.0f} s")


TESTS = [test_extraction_fidelity]
