#!/usr/bin/env python3
"""The chain, end to end: etchphase chain (placement and construction wiring) -> OpenROAD routes
the data nets -> KLayout merges the routed DEF with the cells' GDS -> the kit's DRC and LVS.
Prints a line per step with its time; writes OUT/summary.json.

  run.py --stages 8 [--per-row 16] [--out build/chain8] [--bin target/release/etchphase]
         [--driver hv|lv] [--clamp ref|gs]   (the generator: pcg_drv_hv or pcg_drv; pcg_clamp_ref
                             with pcg_ref, or pcg_clamp_gs; pcg_start always)
         [--fault-stage K]   (plant a fault: stage K's Via2 on the next phase's track)
  run.py --adder 4 [--family ecrl|pfal] [--fault-carry-cut K] [--per-row P] [--out build/adder4_ecrl]
                             (the pipelined ripple-carry adder of src/adder.rs instead of the chain:
                             no generator, PC0..PC3 are pins; the carry into bit K cut when planted)
  --cdl FILE                 LVS against this CDL instead of the one etchphase wrote (a planted
                             fault's layout against the good netlist)
  run.py --stages 32 --construction build/chain
                             route and sign off the folder an earlier `etchphase chain --stages 32` wrote
                             (its DEF, CDL, chain_cells.lef/.gds), in that folder, instead of constructing
                             anew; the placement options (--per-row, --driver, --clamp, --fault-stage)
                             are etchphase chain's and are refused here
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
import kit  # noqa: E402


def frame_lef(lef, deff):
    """OpenROAD's write_abstract_lef keeps the design's coordinates (the die starts below y = 0,
    where the bottom VSS rail is centred) and writes SIZE as the die's upper corner. Shift every
    rectangle into [0, SIZE], give SIZE as the die's width and height, and say with FOREIGN where
    the GDS origin then lies in the macro."""
    with open(deff) as f:
        m = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", f.read())
    units = 1000.0
    x0, y0, x1, y1 = (int(m.group(k)) / units for k in range(1, 5))
    with open(lef) as f:
        text = f.read()
    text = re.sub(r"RECT\s+(-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ;",
                  lambda r: "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(float(r.group(1)) - x0, float(r.group(2)) - y0,
                                                                       float(r.group(3)) - x0, float(r.group(4)) - y0), text)
    text = re.sub(r"SIZE [\d.]+ BY [\d.]+ ;", f"SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", text)
    text = re.sub(r"FOREIGN (\S+) [-\d.]+ [-\d.]+ ;", lambda r: f"FOREIGN {r.group(1)} {-x0 + 0.0:.3f} {-y0 + 0.0:.3f} ;", text)
    with open(lef + ".tmp", "w") as f:
        f.write(text)
    os.replace(lef + ".tmp", lef)
    return x1 - x0, y1 - y0


def step(name, t0, msg):
    print(f"[{name}] {msg} ({time.time() - t0:.1f} s)", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--per-row", type=int, help="adiabatic cells per row (default 16 for the chain, the tool's aspect for the adder)")
    ap.add_argument("--adder", type=int, help="the N-bit pipelined ripple-carry adder instead of the chain")
    ap.add_argument("--family", default="ecrl", choices=["ecrl", "pfal"])
    ap.add_argument("--fault-carry-cut", type=int, help="plant a fault: the adder's carry into bit K cut")
    ap.add_argument("--cdl", help="LVS against this CDL instead of the block's own")
    ap.add_argument("--out")
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--threads", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--fault-stage", type=int, help="plant a fault: that stage's Via2 on the next phase's track")
    ap.add_argument("--driver", choices=["hv", "lv"], help="default hv")
    ap.add_argument("--clamp", choices=["ref", "gs"], help="default ref")
    ap.add_argument("--construction", help="route and sign off this etchphase chain output folder (no construction here)")
    a = ap.parse_args()
    if a.construction is not None:
        given = [o for o, v in (("--adder", a.adder), ("--per-row", a.per_row), ("--driver", a.driver),
                                ("--clamp", a.clamp), ("--fault-stage", a.fault_stage), ("--out", a.out)) if v is not None]
        if given:
            print(f"run.py: error: --construction takes the chain as etchphase chain built it; {given[0]} does not apply",
                  file=sys.stderr)
            return 2
        missing = [f for f in (f"chain{a.stages}.def", f"chain{a.stages}.cdl", "chain_cells.lef", "chain_cells.gds")
                   if not os.path.isfile(os.path.join(a.construction, f))]
        if missing:
            print(f"run.py: error: --construction {a.construction}: no {missing[0]} there (an etchphase chain --stages "
                  f"{a.stages} output folder?)", file=sys.stderr)
            return 2
    a.driver, a.clamp = a.driver or "hv", a.clamp or "ref"
    if a.adder is None and (a.fault_carry_cut is not None):
        print("run.py: error: --fault-carry-cut needs --adder", file=sys.stderr)
        return 2
    if a.adder is not None and a.fault_stage is not None:
        print("run.py: error: --fault-stage is the chain's fault; the adder's is --fault-carry-cut", file=sys.stderr)
        return 2
    if a.cdl and not os.path.isfile(a.cdl):
        print(f"run.py: error: --cdl {a.cdl}: no such file", file=sys.stderr)
        return 2
    name = f"chain{a.stages}" if a.adder is None else f"adder{a.adder}_{a.family}"
    out = os.path.abspath(a.construction or a.out or os.path.join(ROOT, "build", name))
    t0 = time.time()
    if a.construction is not None:
        summary = {"stages": a.stages, "construct": f"taken from {out}"}
    elif a.adder is None:
        summary = {"stages": a.stages, "driver": a.driver, "clamp": a.clamp}
        args = [a.bin, "chain", "--stages", str(a.stages), "--per-row", str(a.per_row or 16), "--driver", a.driver,
                "--clamp", a.clamp, "--out", out]
        if a.fault_stage is not None:
            args += ["--fault-stage", str(a.fault_stage)]
    else:
        summary = {"adder": a.adder, "family": a.family, "fault_carry_cut": a.fault_carry_cut}
        args = [a.bin, "chain", "--adder", str(a.adder), "--family", a.family, "--out", out]
        if a.per_row is not None:
            args += ["--per-row", str(a.per_row)]
        if a.fault_carry_cut is not None:
            args += ["--fault-carry-cut", str(a.fault_carry_cut)]
    if a.construction is None:
        p = subprocess.run(args, capture_output=True, text=True)
        if p.returncode != 0:
            print(p.stderr.strip().splitlines()[-1] if p.stderr.strip() else f"etchphase exited {p.returncode}", file=sys.stderr)
            return 2
        summary["construct"] = p.stdout.strip()
    step("construct", t0, summary["construct"])
    t = time.time()
    env = dict(os.environ, CHAIN_DEF=os.path.join(out, name + ".def"), CHAIN_LEF=os.path.join(out, "chain_cells.lef"),
               OUT_DEF=os.path.join(out, name + "_routed.def"), OUT_LEF=os.path.join(out, name + ".lef"),
               THREADS=str(a.threads))
    with open(os.path.join(out, "route.log"), "w") as log:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "chain", "route.tcl")],
                           cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    with open(os.path.join(out, "route.log")) as f:
        txt = f.read()
    drv = [l for l in txt.splitlines() if l.startswith("ETCHPHASE detailed route violations")]
    if r.returncode != 0 or not drv:
        print(f"OpenROAD failed (exit {r.returncode}); see {out}/route.log", file=sys.stderr)
        return 1
    summary["route_violations"] = int(drv[0].split()[-1])
    summary["route_s"] = round(time.time() - t, 1)
    step("route", t, drv[0])
    t = time.time()
    m = subprocess.run([kit.python_exe(), os.path.join(ROOT, "flow", "chain", "merge.py"), "--def",
                        os.path.join(out, name + "_routed.def"), "--lef", os.path.join(out, "chain_cells.lef"), "--gds",
                        os.path.join(out, "chain_cells.gds"), "--top", name, "--out", os.path.join(out, name + ".gds")],
                       capture_output=True, text=True)
    if m.returncode != 0:
        print(m.stdout + m.stderr, file=sys.stderr)
        return 1
    step("merge", t, m.stdout.strip())
    # The block's LEF (OpenROAD's abstract, framed), checked against the merged GDS's own pins.
    t = time.time()
    w, h = frame_lef(os.path.join(out, name + ".lef"), os.path.join(out, name + "_routed.def"))
    c = subprocess.run([kit.python_exe(), os.path.join(ROOT, "flow", "liberty", "check_lefgds.py"), "--lef",
                        os.path.join(out, name + ".lef"), "--gds-dir", out, "--top-only"], capture_output=True, text=True)
    summary["lef"] = {"size_um": [round(w, 3), round(h, 3)], "lef_vs_gds": "ok" if c.returncode == 0 else "FAIL",
                      "check": c.stdout.strip().splitlines()[-1] if c.stdout.strip() else c.stderr[-300:]}
    step("lef", t, f"{name}.lef {w:.2f} x {h:.2f} um; {summary['lef']['check']}")
    if not a.no_signoff:
        t = time.time()
        counts, secs = kit.drc(os.path.join(out, name + ".gds"), name, os.path.join(out, "drc"), mp=a.threads)
        summary["drc_violations"] = sum(counts.values())
        summary["drc_rules"] = dict(counts)
        summary["drc_s"] = round(secs, 1)
        step("drc", t, f"kit DRC {sum(counts.values())} violation(s) {dict(counts) if counts else ''}")
        t = time.time()
        cdl = os.path.abspath(a.cdl) if a.cdl else os.path.join(out, name + ".cdl")
        v, secs = kit.lvs(os.path.join(out, name + ".gds"), cdl, name, os.path.join(out, "lvs"))
        summary["lvs"] = v
        summary["lvs_cdl"] = cdl
        summary["lvs_s"] = round(secs, 1)
        step("lvs", t, f"kit LVS {v}")
    summary["total_s"] = round(time.time() - t0, 1)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    ok = summary.get("route_violations") == 0 and summary["lef"]["lef_vs_gds"] == "ok" and (a.no_signoff or (summary["drc_violations"] == 0 and summary["lvs"] == "match"))
    print(f"{name}: {'clean' if ok else 'NOT clean'} in {summary['total_s']} s -> {out}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as e:  # a kit checker did not finish: no verdict, one line, exit 1
        print(f"{os.path.basename(__file__)}: error: {e}", file=sys.stderr)
        sys.exit(1)
