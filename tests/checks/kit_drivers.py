"""Tests of the kit drivers: flow/signoff/kit.py (run_drc.py, run_lvs.py) and flow/klayout/kit_xor.py.

Each driver passes good input and fails on the planted faults of tests/cases/kit_drivers/:
  drc_maximal_killed.toml  a stray contact (Cnt.g, seen only by run_drc.py's sg13g2_maximal sub-run)
                           with that sub-run killed, without and with --mp: kit DRC must be an error
  lvs_killed.toml          the LVS KLayout run killed: verdict "error"
  xor_kit_*.toml           kit cells copied, shifted by 5 nm, with a shape added, at an offset inside a
                           larger boundary in all 8 orientations: kit_xor.py exit 1
  xor_report_*.toml        a copy of reports/kit-xor.md with one cell's row changed: told apart from the
                           run (kit_xor.py stale_rows)
The kit is never modified: the kill goes through a stand-in `klayout` written in the work folder and
put first in PATH for that run only. The planted kit cells exist in memory only.
"""
import concurrent.futures as cf
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET

# H: the harness (tests/flow_tests.py), set by it before this module runs
CASES = "tests/cases/kit_drivers"


def case(name):
    with open(os.path.join(H.ROOT, CASES, name), "rb") as f:
        return tomllib.load(f)


def killer_env(d, deck):
    """A PATH whose `klayout` runs the real one, but kills the run of `deck` as soon as it has
    started it (SIGKILL, exit 137) and records that it did in <d>/kill.marker. An event, not a
    timer: a kill after some seconds missed a run that finished first, so the verdict hung on the
    machine's speed. The started process cannot be reaped before the stand-in's own `wait`, so the
    kill always reaches it."""
    real = shutil.which("klayout")
    assert real, "no klayout on PATH"
    bindir = os.path.abspath(os.path.join(d, "bin"))
    os.makedirs(bindir, exist_ok=True)
    marker = os.path.abspath(os.path.join(d, "kill.marker"))
    script = os.path.join(bindir, "klayout")
    with open(script, "w") as f:
        f.write(f"""#!/bin/sh
# stand-in made by tests/checks/kit_drivers.py: kills the run of {deck}
case "$*" in
  *"/{deck}"*)
    "{real}" "$@" &
    pid=$!
    if kill -KILL $pid 2>/dev/null; then echo "killed $pid: $*" >> "{marker}"; fi
    wait $pid
    exit 137 ;;
esac
exec "{real}" "$@"
""")
    os.chmod(script, 0o755)
    return {"PATH": bindir + os.pathsep + os.environ.get("PATH", "")}, marker


def kit_cli(*args, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run([sys.executable, os.path.join(H.ROOT, "flow", "signoff", "kit.py"), *args],
                          capture_output=True, text=True, env=e)


def row(d, cell):
    top = f"tap_{cell}"
    H.etch("row", "--cells", f"adb_tap,{cell},adb_tap", "--name", top, "--out", d, check=True)
    return top, os.path.join(d, top + ".gds"), os.path.join(d, top + ".cdl")


def add_stray_contact(gds, top, out, layer, box_um):
    """Write a copy of gds with one more box on `layer` in the top cell; check that the box sits on
    Metal1 and off Activ and GatPoly (a contact that only Cnt.g is about)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(top)
    box = db.DBox(*box_um).to_itype(ly.dbu)
    reg = lambda l, d: db.Region(c.begin_shapes_rec(ly.layer(l, d)))  # noqa: E731
    assert (db.Region(box) - reg(8, 0)).is_empty(), f"stray contact {box_um} is not on Metal1"
    for name, ld in (("Activ", (1, 0)), ("GatPoly", (5, 0))):
        assert (reg(*ld) & db.Region(box)).is_empty(), f"stray contact {box_um} touches {name}"
    c.shapes(ly.layer(*layer)).insert(box)
    ly.write(out)
    return out


def test_kit_drc_driver():
    """kit.drc / kit.py drc: the good row is clean; a stray contact is Cnt.g when nothing is
    killed; with run_drc.py's sg13g2_maximal sub-run killed (without and with --mp) it is an error
    naming cell, sub-run and log, where the old driver said DRC 0; a damaged run folder (report
    unparsable, missing, merged without a sub-run, a sub-run log unfinished) is an error too."""
    c = case("drc_maximal_killed.toml")
    d = H.work("kit_drc_driver")
    top, gds, _ = row(d, c["cell"])
    stray = add_stray_contact(gds, top, os.path.join(d, top + "_stray.gds"), c["stray_contact"]["layer"],
                              c["stray_contact"]["box_um"])
    rule, subrun = c["expect"]["honest_rule"], c["expect"]["subrun"]

    def good():
        p = kit_cli("drc", "--gds", gds, "--top", top, "--run-dir", os.path.join(d, "good"),
                    "--json", os.path.join(d, "good.json"))
        assert p.returncode == 0 and f"{top}: kit DRC 0 violation(s)" in p.stdout, \
            f"good row not clean: exit {p.returncode} {p.stdout}{p.stderr[-500:]}"
        return "good row: DRC 0, exit 0"

    def honest():
        counts, _ = H.kit.drc(stray, top, os.path.join(d, "honest"))
        assert counts.get(rule, 0) >= 1, f"the plain kit DRC missed the stray contact ({rule}): {dict(counts)}"
        return f"stray contact, nothing killed: {dict(counts)}"

    def killed(mp):
        kd = os.path.join(d, f"killed_mp{mp}")
        os.makedirs(kd)
        env, marker = killer_env(kd, c["fault"]["kill_deck"])
        run_dir = os.path.join(kd, "drc")
        if mp == 1:  # through the command line, as a user runs it
            p = kit_cli("drc", "--gds", stray, "--top", top, "--run-dir", run_dir,
                        "--json", os.path.join(kd, "r.json"), env=env)
            assert os.path.isfile(marker), f"the {subrun} sub-run was not killed (the stand-in did not see its deck)"
            lines = p.stderr.strip().splitlines()
            assert p.returncode == 3 and len(lines) == 1 and top in lines[0] and f"sub-run {subrun}" in lines[0] \
                and os.path.join(run_dir, "run_drc.out") in lines[0], \
                f"kit.py did not report the killed sub-run: exit {p.returncode}, {p.stdout}{p.stderr[-800:]}"
            with open(os.path.join(kd, "r.json")) as f:
                assert json.load(f)["verdict"] == "error"
            msg = lines[0]
            left = sum(sum(H.kit.count_lyrdb(f).values()) for f in glob.glob(os.path.join(run_dir, "*.lyrdb")))
            assert left == 0, f"the reports left behind hold {left} violation(s); the fault is not the reviewer's"
        else:  # the reviewer's case: run_drc.py merges what is left and exits 0
            try:
                H.kit.drc(stray, top, run_dir, mp=mp, env=env)
            except H.kit.KitError as e:
                msg = str(e)
                left = sum(e.counts.values())
            else:
                raise AssertionError(f"kit.drc --mp {mp} with {subrun} killed did not fail")
            assert os.path.isfile(marker), f"the {subrun} sub-run was not killed (the stand-in did not see its deck)"
            assert f"sub-run {subrun}" in msg and top in msg and "run_drc.py exit 0" in msg, msg
            assert left == 0, f"the reports left behind hold {left} violation(s); the fault is not the reviewer's"
        return f"--mp {mp}, {subrun} killed: error ({msg[:150]}...)"

    with cf.ThreadPoolExecutor(4) as ex:
        futs = [ex.submit(good), ex.submit(honest)] + [ex.submit(killed, mp) for mp in c["fault"]["mp"]]
    out = [f.result() for f in futs]

    # The run folder of the good run, damaged after the fact: each must be an error.
    src = os.path.join(d, "good")
    full = glob.glob(os.path.join(src, "*_full.lyrdb"))
    assert len(full) == 1, f"no merged report in the good run: {os.listdir(src)}"
    stem = os.path.basename(full[0])[:-len("full.lyrdb")]

    def damaged(name, fn, expect):
        dd = os.path.join(d, "damaged_" + name)
        shutil.copytree(src, dd)
        fn(dd)
        try:
            H.kit.check_drc_run(dd, gds, top, 0)
        except H.kit.KitError as e:
            assert expect in str(e), f"{name}: wrong error: {e}"
            return name
        raise AssertionError(f"damaged run folder ({name}) read as clean")

    def truncate(dd):
        p = os.path.join(dd, stem + "full.lyrdb")
        with open(p) as f:
            text = f.read()
        with open(p, "w") as f:
            f.write(text[:len(text) // 2])

    def drop_maximal(dd):
        p = os.path.join(dd, stem + "full.lyrdb")
        maximal = H.kit.drc_subruns()["sg13g2_maximal"][1]
        tree = ET.parse(p)
        cats = tree.getroot().find("categories")
        for cat in list(cats):
            if (cat.findtext("name") or "").strip("'") in maximal:
                cats.remove(cat)
        tree.write(p)

    def unfinish(dd):
        p = os.path.join(dd, stem + "sg13g2_maximal.log")
        with open(p) as f:
            text = f.read()
        with open(p, "w") as f:
            f.write(re.sub(r".*completed in.*\n?", "", text))

    caught = [
        damaged("unparsable", truncate, "unparsable report"),
        damaged("missing", lambda dd: os.remove(os.path.join(dd, stem + "full.lyrdb")), "no merged report"),
        damaged("unmerged_maximal", drop_maximal, "sub-run sg13g2_maximal failed: report missing from the merged"),
        damaged("unfinished_maximal", unfinish, "sub-run sg13g2_maximal failed: did not finish"),
    ]
    return "; ".join(out) + "; damaged run folders caught: " + ", ".join(caught)


def test_kit_lvs_driver():
    """kit.lvs / kit.py lvs: the good row matches; with the LVS KLayout run killed the verdict is
    "error" and kit.py exits 3."""
    c = case("lvs_killed.toml")
    d = H.work("kit_lvs_driver")
    top, gds, cdl = row(d, c["cell"])
    v, _ = H.kit.lvs(gds, cdl, top, os.path.join(d, "good"))
    assert v == "match", f"good row: kit LVS {v}"
    env, marker = killer_env(d, c["fault"]["kill_deck"])
    p = kit_cli("lvs", "--gds", gds, "--cdl", cdl, "--top", top, "--run-dir", os.path.join(d, "killed"),
                "--json", os.path.join(d, "killed.json"), env=env)
    assert os.path.isfile(marker), "the LVS run was not killed (the stand-in did not see its deck)"
    with open(os.path.join(d, "killed.json")) as f:
        got = json.load(f)["lvs"]
    assert p.returncode == 3 and got == c["expect"]["verdict"] and top in p.stderr, \
        f"killed LVS: exit {p.returncode}, verdict {got}: {p.stdout}{p.stderr[-500:]}"
    return f"good row: match; LVS run killed: verdict {got}, exit 3"


def test_kit_xor():
    """No generated cell equals or nearly equals a kit cell; each planted near-copy (an exact copy,
    a copy shifted by 5 nm, a copy with a shape added, a copy at an offset inside a larger boundary in
    each of the 8 orientations) is caught on its own. The run's per-cell closest kit cells and the
    closest pair are those of the committed reports/kit-xor.md (else: run make kit-xor and commit);
    each planted change of xor_report_*.toml to a copy of that report is told apart."""
    d = H.work("xor")
    H.etch("cell", "--all", "--out", d, check=True)
    script = os.path.join(H.ROOT, "flow", "klayout", "kit_xor.py")
    rows = os.path.join(H.work("xor_rows"), "rows.md")
    good = subprocess.run([sys.executable, script, "--cells", d, "--rows", rows], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr + good.stdout[-800:]
    sys.path.insert(0, os.path.dirname(script))
    import kit_xor  # here, not at load: it needs the klayout module of $PYTHON_EXE
    new = open(rows).read()
    committed = open(os.path.join(H.ROOT, "reports", "kit-xor.md")).read()
    stale = kit_xor.stale_rows(new, committed)
    assert not stale, f"reports/kit-xor.md is stale: run make kit-xor and commit ({len(stale)} differ: " \
                      + "; ".join(stale[:4]) + ")"
    planted = []
    for path in sorted(glob.glob(os.path.join(H.ROOT, CASES, "xor_report_*.toml"))):
        with open(path, "rb") as f:
            c = tomllib.load(f)
        lines = committed.splitlines()
        k = [i for i, l in enumerate(lines) if l.startswith(f"| {c['cell']} |")]
        assert len(k) == 1 and c["old"] in lines[k[0]], f"{os.path.basename(path)}: no row of {c['cell']} with {c['old']}"
        lines[k[0]] = lines[k[0]].replace(c["old"], c["new"], 1)
        got = kit_xor.stale_rows(new, "\n".join(lines))
        assert [x.split(":")[0] for x in got] == [c["cell"]], f"{os.path.basename(path)} not told apart: {got}"
        planted.append(os.path.basename(path))
    assert len(planted) >= 2, f"planted report changes missing: {planted}"
    cases = sorted(glob.glob(os.path.join(H.ROOT, CASES, "xor_kit_*.toml")))
    assert len(cases) >= 3, cases
    # the planted cells alone, each in its own run, against one honest cell (the check is per cell)
    one = os.path.join(d, "one")
    os.makedirs(one)
    shutil.copy(os.path.join(d, "adb_fill_1.gds"), one)
    caught = []
    for path in cases:
        with open(path, "rb") as f:
            exp = tomllib.load(f)["expect"]
        bad = subprocess.run([sys.executable, script, "--cells", one, "--plant", path], capture_output=True, text=True)
        # a case planted in several orientations names each planted cell in its report line
        orients = ["R0", "R90", "R180", "R270", "MX", "MXR90", "MY", "MYR90"]
        reports = [exp["report"].format(orientation=o) for o in orients] if "{orientation}" in exp["report"] \
            else [exp["report"]]
        missed = [r for r in reports if r not in bad.stderr]
        assert bad.returncode == exp["exit"] and not missed, \
            f"{os.path.basename(path)} not caught: exit {bad.returncode}, missing {missed}: " \
            f"{bad.stderr[-600:]}{bad.stdout[-300:]}"
        caught.append(os.path.basename(path) + (f" ({len(reports)} orientations)" if len(reports) > 1 else ""))
    return good.stdout.strip().splitlines()[-1] + "; report current; caught: " + ", ".join(caught + planted)


TESTS = [test_kit_drc_driver, test_kit_xor, test_kit_lvs_driver]
