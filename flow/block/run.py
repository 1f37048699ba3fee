#!/usr/bin/env python3
"""Block test of the CMOS interface cells, end to end (issue 6):

  OpenROAD places and routes flow/block/cmos_block.v (kit cells + if_sync, if_sense, cmos_icg,
  cmos_clkmux2, three of each) -> KLayout merges the routed DEF with the kit's and the cells' GDS
  -> the kit's DRC (all rules, --no_density) and LVS against the block's CDL (kit CDL + cdl/*.cdl)
  -> a PNG of the block. Everything is written under --out (build/block); nothing is committed.

  run.py [--out build/block] [--threads N] [--no-signoff] [--lvs-control]

Needs lib/lef/etchphase_cmos.lef and lib/liberty/*.lib (flow/liberty/make_lib.py) and the cells'
GDS (etchphase cell ..., written here to OUT/cells). Prints one line per step with its time and
writes OUT/summary.json; exit 0 only when routing has no violation, DRC is 0 and LVS matches.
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
sys.path.insert(0, os.path.join(ROOT, "flow"))
import kit  # noqa: E402
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)

PDK_ROOT = pdk.PDK_ROOT
KIT_SC = pdk.path("libs.ref", "sg13g2_stdcell")
CELLS = ["if_sync", "if_sense", "cmos_icg", "cmos_clkmux2"]
TOP = "cmos_block"


def step(name, t0, msg):
    print(f"[{name}] {msg} ({time.time() - t0:.1f} s)", flush=True)


def subckts(path):
    """name -> (ports, text) of every .SUBCKT in a CDL file."""
    out, cur, lines = {}, None, []
    for line in open(path):
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            cur, lines = w[1], [line]
            ports = [p for p in w[2:] if "=" not in p]
        elif cur:
            lines.append(line)
            if w and w[0].upper() == ".ENDS":
                out[cur] = (ports, "".join(lines))
                cur = None
    return out


def parse_netlist(path):
    """Structural Verilog from OpenROAD's write_verilog -> (ports in order, [(master, inst, {pin: net})])."""
    text = open(path).read()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    body = m.group(3)
    insts = []
    for im in re.finditer(r"(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\);", body, re.S):
        master, inst, conns = im.group(1), im.group(2), im.group(3)
        if master in ("input", "output", "wire", "inout"):
            continue
        pins = {pm.group(1): pm.group(2).strip() for pm in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        insts.append((master, inst.lstrip("\\"), pins))
    return ports, insts


def write_cdl(vpath, out):
    ports, insts = parse_netlist(vpath)
    lib = subckts(os.path.join(KIT_SC, "cdl", "sg13g2_stdcell.cdl"))
    for c in CELLS:
        lib.update(subckts(os.path.join(ROOT, "cdl", c + ".cdl")))
    used = sorted({m for m, _, _ in insts})
    missing = [m for m in used if m not in lib]
    if missing:
        raise SystemExit(f"no CDL for {missing}")
    L = [f"* {TOP}: block netlist for the kit's LVS, written by flow/block/run.py from {os.path.basename(vpath)}",
         "* (OpenROAD's routed netlist); subcircuits from the kit's sg13g2_stdcell.cdl and cdl/*.cdl", ""]
    for m in used:
        L.append(lib[m][1])
    L.append(f".SUBCKT {TOP} {' '.join(ports)} VDD VSS")
    n = 0
    for master, inst, pins in insts:
        sp = lib[master][0]
        nets = []
        for p in sp:
            if p in ("VDD", "VSS"):
                nets.append(p)
            else:
                net = pins.get(p)
                if not net:
                    n += 1
                    net = f"unconnected_{inst}_{p}"
                nets.append(net)
        L.append(f"X{inst} {' '.join(nets)} {master}")
    L.append(".ENDS")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return len(insts), used


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "block"))
    ap.add_argument("--threads", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--core", default="48x41.58", help="core W x H in um (rows of 3.78 um)")
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--lvs-control", action="store_true",
                    help="also run LVS against a CDL with two if_sync inputs swapped (must not match)")
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    summary = {}
    t0 = time.time()

    # cells' GDS from the generator
    t = time.time()
    cells = os.path.join(out, "cells")
    for c in CELLS:
        p = subprocess.run([a.bin, "cell", c, "--out", cells], capture_output=True, text=True)
        if p.returncode != 0:
            print(p.stderr, file=sys.stderr)
            return 2
    step("cells", t, f"{', '.join(CELLS)} -> {cells}")

    # place and route
    t = time.time()
    cw, ch = a.core.split("x")
    env = dict(os.environ, OUT=out, REPO=ROOT, THREADS=str(a.threads), CORE_W=cw, CORE_H=ch,
               PDK_ROOT=PDK_ROOT, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    with open(os.path.join(out, "pnr.log"), "w") as log:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "block", "pnr.tcl")],
                           cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    txt = open(os.path.join(out, "pnr.log")).read()
    drv = re.findall(r"ETCHPHASE detailed route violations: (\d+)", txt)
    if r.returncode != 0 or not drv:
        print(f"OpenROAD failed (exit {r.returncode}); see {out}/pnr.log", file=sys.stderr)
        return 1
    summary["route_violations"] = int(drv[0])
    summary["instances"] = {k: int(v) for k, v in re.findall(r"ETCHPHASE instances (\S+) (\d+)", txt)}
    summary["pnr_s"] = round(time.time() - t, 1)
    step("pnr", t, f"detailed route violations {drv[0]}; instances {summary['instances']}")

    # merge
    t = time.time()
    gds = os.path.join(out, TOP + ".gds")
    cmd = [kit.python_exe(), os.path.join(ROOT, "flow", "chain", "merge.py"), "--def", os.path.join(out, TOP + ".def"),
           "--lef", os.path.join(ROOT, "lib", "lef", "etchphase_cmos.lef"), "--gds",
           os.path.join(KIT_SC, "gds", "sg13g2_stdcell.gds")]
    for c in CELLS:
        cmd += ["--gds", os.path.join(cells, c + ".gds")]
    cmd += ["--top", TOP, "--out", gds]
    m = subprocess.run(cmd, capture_output=True, text=True)
    if m.returncode != 0:
        print(m.stdout + m.stderr, file=sys.stderr)
        return 1
    summary["merge_s"] = round(time.time() - t, 1)
    step("merge", t, m.stdout.strip())

    # block CDL
    t = time.time()
    cdl = os.path.join(out, TOP + ".cdl")
    n, used = write_cdl(os.path.join(out, TOP + "_routed.v"), cdl)
    step("cdl", t, f"{n} instances of {len(used)} masters -> {cdl}")

    if not a.no_signoff:
        t = time.time()
        counts, secs = kit.drc(gds, TOP, os.path.join(out, "drc"), mp=a.threads)
        summary["drc_violations"] = sum(counts.values())
        summary["drc_rules"] = dict(counts)
        summary["drc_s"] = round(secs, 1)
        step("drc", t, f"kit DRC {sum(counts.values())} violation(s) {dict(counts) if counts else ''}")
        t = time.time()
        v, secs = kit.lvs(gds, cdl, TOP, os.path.join(out, "lvs"))
        summary["lvs"] = v
        summary["lvs_s"] = round(secs, 1)
        step("lvs", t, f"kit LVS {v}")
        if a.lvs_control:
            t = time.time()
            bad = os.path.join(out, TOP + "_swapped.cdl")
            text = open(cdl).read()
            x0 = re.search(r"^Xu_sync0 (\S+) ", text, re.M)
            x1 = re.search(r"^Xu_sync1 (\S+) ", text, re.M)
            text = (text[:x0.start(1)] + x1.group(1) + text[x0.end(1):x1.start(1)] + x0.group(1) + text[x1.end(1):])
            with open(bad, "w") as f:
                f.write(text)
            v2, _ = kit.lvs(gds, bad, TOP, os.path.join(out, "lvs_control"))
            summary["lvs_control"] = v2
            step("lvs-control", t, f"CDL with u_sync0/u_sync1 first pins swapped ({x0.group(1)} <-> {x1.group(1)}): "
                 f"kit LVS {v2} (must not be a match)")

    # picture
    t = time.time()
    png = os.path.join(out, TOP + ".png")
    p = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "flow", "block", "png.py"), "-rd", f"gds={gds}",
                        "-rd", f"out={png}"], capture_output=True, text=True)
    if p.returncode == 0 and os.path.exists(png):
        summary["png_bytes"] = os.path.getsize(png)
        step("png", t, f"{png} ({summary['png_bytes']} bytes)")
    else:
        print(f"png failed: {p.stdout}{p.stderr}", file=sys.stderr)

    # timing of the routed block (OpenROAD's STA on the platform RC estimate)
    sta = open(os.path.join(out, "sta_max.rpt")).read() if os.path.exists(os.path.join(out, "sta_max.rpt")) else ""
    sl = re.findall(r"(-?\d+\.\d+)\s+slack", sta)
    if sl:
        summary["worst_setup_slack_ns"] = float(sl[0])
    summary["total_s"] = round(time.time() - t0, 1)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    ok = summary.get("route_violations") == 0 and (a.no_signoff or (summary["drc_violations"] == 0 and summary["lvs"] == "match"))
    if a.lvs_control and summary.get("lvs_control") == "match":
        ok = False
    print(f"{TOP}: {'clean' if ok else 'NOT clean'} in {summary['total_s']} s -> {out}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as e:  # a kit checker did not finish: no verdict, one line, exit 1
        print(f"{os.path.basename(__file__)}: error: {e}", file=sys.stderr)
        sys.exit(1)
