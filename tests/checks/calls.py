"""The user's calls exactly as the brief writes them (issue 20; the harness's CALLS), each run so in a
fresh folder as the working directory: `etchphase cell pfal_buf_x1 --out build/` and `etchphase chain
--stages 32 --phases 4` here; `etchphase array --all --abut 4x3` in test_signoff_all (its bytes are the
signed-off array's), `etchphase char --corner typ,slow` in test_char_reproduces_table, `etchphase chip
--pads --seal` in tests/checks/chip.py."""
import json
import os
import re
import subprocess
import sys

RUN = os.path.join(H.ROOT, "flow", "chain", "run.py")


def _files(d):
    """{name: bytes} of the files directly in d."""
    return {f: open(os.path.join(d, f), "rb").read() for f in sorted(os.listdir(d))
            if os.path.isfile(os.path.join(d, f))}


def cell_view_problems(folder, cell):
    """-> what is wrong with the three views of `cell` in folder (empty when right): GDS, CDL and
    LEF present and not empty, the CDL the hand-written one, the LEF a macro of that cell."""
    bad = []
    for ext in ("gds", "cdl", "lef"):
        f = os.path.join(folder, f"{cell}.{ext}")
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            bad.append(f"{cell}.{ext} missing or empty")
    cdl = os.path.join(folder, f"{cell}.cdl")
    if os.path.isfile(cdl) and open(cdl).read() != open(os.path.join(H.ROOT, "cdl", f"{cell}.cdl")).read():
        bad.append(f"{cell}.cdl is not the hand-written cdl/{cell}.cdl")
    lef = os.path.join(folder, f"{cell}.lef")
    if os.path.isfile(lef) and not re.search(rf"^MACRO {cell}\n(.*\n)*?END {cell}$", open(lef).read(), re.M):
        bad.append(f"{cell}.lef holds no MACRO {cell}")
    return bad


def test_call_cell():
    """`etchphase cell pfal_buf_x1 --out build/` in a fresh folder: build/ holds the cell's GDS, CDL
    (the hand-written one) and LEF (its MACRO), nothing else is written, and the GDS is the bytes the
    same cell gets anywhere else (--out an absolute path). Planted: the same folder's copies with
    the LEF removed and with a device line of the CDL changed are both told apart."""
    d = H.work("call_cell")
    p = H.call("cell", d)
    b = os.path.join(d, "build")
    assert os.listdir(d) == ["build"] and sorted(os.listdir(b)) == [f"pfal_buf_x1.{e}" for e in ("cdl", "gds", "lef")], \
        f"written: {os.listdir(d)} {os.listdir(b) if os.path.isdir(b) else ''}"
    bad = cell_view_problems(b, "pfal_buf_x1")
    assert not bad, "; ".join(bad)
    other = os.path.join(d, "elsewhere")
    H.etch("cell", "pfal_buf_x1", "--out", other, check=True)
    assert _files(other) == _files(b), "the views differ from the same cell written elsewhere"
    caught = []
    for what, damage in (("LEF removed", lambda f: os.remove(os.path.join(f, "pfal_buf_x1.lef"))),
                         ("a CDL width changed", lambda f: _replace(os.path.join(f, "pfal_buf_x1.cdl"), "w=", "w=1"))):
        f = os.path.join(d, "planted_" + what.split()[1].lower())
        H.etch("cell", "pfal_buf_x1", "--out", f, check=True)
        damage(f)
        got = cell_view_problems(f, "pfal_buf_x1")
        assert got, f"planted {what}: not told apart"
        caught.append(f"{what}: {got[0]}")
    return p.stdout.strip() + "; planted " + "; ".join(caught)


def _replace(path, old, new):
    text = open(path).read()
    assert old in text, f"{path}: no {old!r}"
    with open(path, "w") as f:
        f.write(text.replace(old, new, 1))


def wrong_phase_cdl(src, dst, stage, top):
    """A copy of the chain's CDL with stage `stage` on the next phase (the planted LVS fault)."""
    text = open(src).read()
    m = re.search(rf"^(Xstage{stage} (?:\S+ ){{4}})PC(\d)( .*)$", text, re.M)
    assert m and f".SUBCKT {top} " in text, f"{src}: no Xstage{stage} with its phase in {top}"
    with open(dst, "w") as f:
        f.write(text[:m.start()] + f"{m.group(1)}PC{(int(m.group(2)) + 1) % 4}{m.group(3)}" + text[m.end():])


def test_call_chain32():
    """`etchphase chain --stages 32 --phases 4` in a fresh folder writes build/chain; flow/chain/run.py
    --construction build/chain routes that very construction (its files keep their bytes: nothing is
    constructed again), merges it, and the merged chain32.gds has 0 kit DRC violations and matches its
    CDL in the kit's LVS (make chain32 does the same with run.py's own construction, which is these
    bytes). Planted: the CDL with stage 2 on the next phase must not match the routed GDS; run.py
    --construction on a folder without the chain's DEF, or with a placement option, exits 2 with one
    line."""
    d = H.work("call_chain32")
    p = H.call("chain", d)
    c = os.path.join(d, "build", "chain")
    before = _files(c)
    assert {"chain32.def", "chain32.cdl", "chain_cells.gds", "chain_cells.lef"} <= set(before), sorted(before)
    r = subprocess.run([sys.executable, RUN, "--stages", "32", "--construction", os.path.join("build", "chain"),
                        "--bin", H.A.bin, "--threads", str(H.A.jobs)], cwd=d, capture_output=True, text=True)
    s = json.load(open(os.path.join(c, "summary.json"))) if os.path.isfile(os.path.join(c, "summary.json")) else {}
    assert r.returncode == 0 and s.get("route_violations") == 0 and s.get("drc_violations") == 0 \
        and s.get("lvs") == "match" and s["lef"]["lef_vs_gds"] == "ok", r.stdout[-1500:] + r.stderr[-600:]
    after = _files(c)
    changed = [f for f in before if after.get(f) != before[f]]
    assert not changed, f"run.py rewrote the construction: {changed}"
    bad_cdl = os.path.join(d, "chain32_stage2_next_phase.cdl")
    wrong_phase_cdl(os.path.join(c, "chain32.cdl"), bad_cdl, 2, "chain32")
    v, _ = H.kit.lvs(os.path.join(c, "chain32.gds"), bad_cdl, "chain32", os.path.join(d, "lvs_planted"))
    assert v == "mismatch", f"stage 2 on the next phase in the CDL: kit LVS says {v}"
    empty = H.work("call_chain32_empty")
    refused = []
    for args in (["--construction", empty], ["--construction", c, "--per-row", "8"]):
        q = subprocess.run([sys.executable, RUN, "--stages", "32", "--bin", H.A.bin, *args], cwd=d,
                           capture_output=True, text=True)
        lines = [l for l in q.stderr.splitlines() if l.strip()]
        assert q.returncode == 2 and len(lines) == 1 and "Traceback" not in q.stderr, \
            f"run.py {args}: exit {q.returncode}: {q.stderr[-400:]}"
        refused.append(lines[0].split("error: ", 1)[-1][:60])
    assert os.listdir(empty) == [], f"run.py wrote into the refused folder: {os.listdir(empty)}"
    return (f"{p.stdout.strip().split(';')[0]}; route 0, DRC 0, LVS match, {s['total_s']} s; planted: stage 2 on the "
            f"next phase in the CDL: LVS mismatch; refused: " + " | ".join(refused))


TESTS = [test_call_chain32, test_call_cell]
