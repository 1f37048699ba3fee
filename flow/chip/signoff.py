#!/usr/bin/env python3
"""Sign-off of the test chip (make chip-signoff): the kit's DRC with density, the kit's LVS, and the
pad check.

  signoff.py drc --dir build/chip [--mp N]     kit run_drc.py, all rules, WITH density (no
                                               --no_density), on DIR/chip_top.gds (after the filler)
  signoff.py lvs --dir build/chip              kit run_lvs.py against DIR/chip_top.cdl (the match
                                               line of its log: run_lvs.py exits 0 on a mismatch)
  signoff.py pads --dir build/chip [--table docs/chip.md]   flow/chip/padcheck.py
  signoff.py seal --dir build/chip             the seal ring is there (see below)
  signoff.py fill --dir build/chip             the kit's filler ran: shapes on the filler datatype (22,
                                               layers_def.drc) of Activ, GatPoly, Metal1-5, TopMetal1-2
  signoff.py all --dir build/chip [--json F]   the five, each timed

The kit's DRC has seal-ring rules (6.10 Seal.*) but every one of them checks a seal ring that is
there: a die without one passes them all. The seal check is therefore ours: one EdgeSeal ring
(39/0) at the die's edge (within 40 um: sealring.py draws it the PCell's
edgeBox inside) and whose hole holds every other drawn shape of
the chip (Seal.l of the kit then checks the same from the ring's side).

Recommended rules (names ending in R, e.g. Pad.kR: the rule manual's "recommended" rules) are
reported apart from the rules that must hold; they are not waived: each hit is listed, and
docs/chip.md says why it stays. The verdict "clean" needs 0 violations of every other rule.
Exit 0 clean / match / pads right, 1 otherwise, 2 bad input, 3 a checker did not finish.
"""
import argparse
import collections
import json
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402

RECOMMENDED = re.compile(r"^[A-Za-z0-9]+\.[A-Za-z0-9]*R(_.*)?$")


def drc(d, mp, gds):
    if not os.path.exists(gds):
        raise FileNotFoundError(gds)
    run_dir = os.path.join(d, "drc")
    kit.fresh(run_dir)
    t = time.time()
    cmd = [kit.python_exe(), os.path.join(kit.DRC_DIR, "run_drc.py"), f"--path={gds}", f"--run_dir={run_dir}",
           "--topcell=chip_top", f"--mp={mp}"]
    log = os.path.join(run_dir, "run_drc.out")
    rc = kit.run_checker(cmd, log, kit.kit_env())
    # the tables and the maximal deck as kit.py checks them; the density sub-run on top of that
    counts = kit.check_drc_run(run_dir, gds, "chip_top", rc, mp, log)
    dlog = os.path.join(run_dir, "chip_top_chip_top_density.log")
    if not os.path.isfile(dlog) or not re.search(r"completed in [0-9.]+ seconds", open(dlog, errors="replace").read()):
        raise kit.KitError(f"chip_top: the density sub-run did not finish; see {dlog}")
    # (the density deck makes a category only for a rule that it finds violated: its finished log
    # is the evidence that it ran)
    full = os.path.join(run_dir, "chip_top_chip_top_full.lyrdb")
    hard = {k: v for k, v in counts.items() if not RECOMMENDED.match(k)}
    rec = {k: v for k, v in counts.items() if RECOMMENDED.match(k)}
    return {"violations": sum(hard.values()), "rules": hard, "recommended": rec, "s": round(time.time() - t, 1),
            "report": full}


def layout_check(what, code, *args):
    """Run a check of the layout (a KLayout script: exit 0 right, 1 wrong, a line on stdout)."""
    t = time.time()
    p = subprocess.run([kit.python_exe(), "-c", code, *args], capture_output=True, text=True)
    if p.returncode not in (0, 1):
        raise kit.KitError(f"{what} check failed to run: {(p.stdout + p.stderr)[-300:]}")
    return {"ok": p.returncode == 0, "out": (p.stdout + p.stderr).strip(), "s": round(time.time() - t, 1)}


def seal(d, gds):
    return layout_check("seal", SEAL_CHECK, gds)


SEAL_CHECK = r"""
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cells()[0]
li = ly.find_layer(39, 0)
ring = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
if ring.is_empty():
    print("seal: no EdgeSeal (39/0) shape: the seal ring is missing"); sys.exit(1)
if ring.count() != 1:
    print(f"seal: EdgeSeal is {ring.count()} pieces, not one closed ring"); sys.exit(1)
poly = next(ring.each())
if poly.holes() != 1:
    print(f"seal: EdgeSeal has {poly.holes()} holes, a closed ring has one"); sys.exit(1)
inner = db.Region(db.Polygon(list(poly.each_point_hole(0))))
others = db.Region()
for l in ly.layer_indexes():
    info = ly.get_info(l)
    if info.layer in (39, 189) or info.datatype in (25, 4):
        continue
    it = top.begin_shapes_rec(l)
    it.unselect_cells([c.cell_index() for c in ly.each_cell() if "seal" in c.name.lower()])
    others += db.Region(it)
die = top.bbox()
out = others - inner - ring
# sealring.py draws the ring edgeBox (the PCell's default) inside the die it is given
if (poly.bbox().enlarged(40000, 40000) & die) != die or (die & poly.bbox()) != poly.bbox():
    print(f"seal: the ring's outer box {poly.bbox()} is not at the die's edge {die}"); sys.exit(1)
if not out.is_empty():
    print(f"seal: {out.count()} shape(s) outside the ring's hole, first at {out.bbox()}"); sys.exit(1)
b = poly.bbox()
print(f"seal: one EdgeSeal ring {b.width() / 1000:.1f} x {b.height() / 1000:.1f} um in the {die.width() / 1000:.1f} x "
      f"{die.height() / 1000:.1f} um die, every shape inside")
"""


# the layers the kit's filler.py fills (ActGatP, Metal, TopMetal), each on its .filler datatype 22
FILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
               "TopMetal1": 126, "TopMetal2": 134}


def fill(d, gds):
    return layout_check("fill", FILL_CHECK, gds, json.dumps(FILL_LAYERS))


FILL_CHECK = r"""
import json, sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cells()[0]
n = {}
for name, layer in json.loads(sys.argv[2]).items():
    li = ly.find_layer(layer, 22)
    n[name] = 0 if li is None else sum(1 for _ in top.begin_shapes_rec(li).each())
none = [k for k, v in n.items() if v == 0]
if none:
    print(f"fill: no filler shapes (datatype 22) on {', '.join(none)}: the kit's filler did not run there"); sys.exit(1)
print("fill: filler shapes on " + ", ".join(f"{k} {v}" for k, v in n.items()))
"""


def lvs(d, gds):
    v, secs = kit.lvs(gds, os.path.join(d, "chip_top.cdl"), "chip_top", os.path.join(d, "lvs"))
    return {"verdict": v, "s": round(secs, 1)}


def pads(d, table, gds):
    t = time.time()
    p = subprocess.run([kit.python_exe(), os.path.join(HERE, "padcheck.py"), "--gds", gds,
                        "--dir", d, "--table", table], capture_output=True, text=True)
    return {"ok": p.returncode == 0, "rc": p.returncode, "out": (p.stdout + p.stderr).strip(), "s": round(time.time() - t, 1)}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["drc", "lvs", "pads", "seal", "fill", "all"])
    ap.add_argument("--dir", required=True)
    ap.add_argument("--mp", type=int, default=4)
    ap.add_argument("--table", default=os.path.join(ROOT, "docs", "chip.md"))
    ap.add_argument("--json")
    ap.add_argument("--gds", default="chip_top.gds", help="the layout in DIR (chip_nofill.gds: a --no-fill build)")
    a = ap.parse_args()
    d = os.path.abspath(a.dir)
    gds = os.path.join(d, a.gds)
    if not os.path.exists(gds):
        print(f"signoff.py: no {a.gds} in {d} (run etchphase chip first)", file=sys.stderr)
        return 2
    if a.what in ("drc", "all") and a.gds != "chip_top.gds":
        print(f"signoff.py: the kit's DRC with density runs on the filled chip_top.gds only", file=sys.stderr)
        return 2
    res, ok = {}, True
    try:
        if a.what in ("seal", "all"):
            r = res["seal"] = seal(d, gds)
            print(f"[seal] {r['out']} ({r['s']} s)", flush=True)
            ok &= r["ok"]
        if a.what in ("fill", "all"):
            r = res["fill"] = fill(d, gds)
            print(f"[fill] {r['out']} ({r['s']} s)", flush=True)
            ok &= r["ok"]
        if a.what in ("drc", "all"):
            r = res["drc"] = drc(d, a.mp, gds)
            print(f"[drc] kit DRC with density: {r['violations']} violation(s) {r['rules'] or ''}; recommended-rule "
                  f"hits {r['recommended'] or 'none'} ({r['s']} s)", flush=True)
            ok &= r["violations"] == 0
        if a.what in ("lvs", "all"):
            r = res["lvs"] = lvs(d, gds)
            print(f"[lvs] kit LVS {r['verdict']} ({r['s']} s)", flush=True)
            ok &= r["verdict"] == "match"
        if a.what in ("pads", "all"):
            r = res["pads"] = pads(d, a.table, gds)
            print(f"[pads] {r['out']} ({r['s']} s)", flush=True)
            ok &= r["ok"]
    except kit.KitError as e:
        print(f"signoff.py: error: {e}", file=sys.stderr)
        return 3
    if a.json:
        with open(a.json, "w") as f:
            json.dump(res, f, indent=1)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
