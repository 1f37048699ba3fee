#!/usr/bin/env python3
"""The kit's CMOS shift register, on the same footing as the PFAL chain of flow/chain/system.py:
N x sg13g2_dfrbp_1 (RESET_B on a sg13g2_tiehi), placed, clock tree (OpenROAD CTS, kit buffers)
and routed by OpenROAD, merged with the kit's GDS, checked by the kit's LVS, extracted by Magic
(C only, as the chain), and simulated in ngspice with the same option sets.

  cmos_reg.py build --stages N [--out build/cmos_reg32]
  cmos_reg.py sim --dir build/cmos_reg32 --f-mhz F [--bits 16] [--opts conv|half|default] [--out DIR]

build: prints a line per step, writes DIR/summary.json; exit 1 when routing leaves a violation or
LVS does not match.
sim: an ideal clock at F on the clock root (CTS buffers and every flip-flop take their energy from
VDD; the clock source itself, an oscillator, is not counted), the pseudo-random pattern of the PFAL
chain on din (changing a quarter period before each rising edge), VDD constant. The last flip-flop
must pass the pattern, bit for bit. Energy from VDD over --bits periods once every flip-flop holds
pattern data (after N edges): per cycle and per bit per stage. Writes OUT/cmos.json; exit 1 when
the pattern is wrong.
"""
import argparse
import bisect
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
sys.path.insert(0, os.path.join(ROOT, "flow", "pcg"))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import kit  # noqa: E402
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
import pcglib  # noqa: E402
import system as S  # noqa: E402

PDK_ROOT = pdk.PDK_ROOT
KIT_SC = pdk.path("libs.ref", "sg13g2_stdcell")
DFF_AREA_UM2 = 52.62


def step(name, t0, msg):
    print(f"[{name}] {msg} ({time.time() - t0:.1f} s)", flush=True)


def verilog(n, top):
    L = [f"// {top}: {n} x sg13g2_dfrbp_1 shift register, written by flow/chain/cmos_reg.py",
         f"module {top} (clk, din, dout);", "  input clk;", "  input din;", "  output dout;", "  wire rb;"]
    L += [f"  wire q{k};" for k in range(n - 1)] + [f"  wire qn{k};" for k in range(n)]
    L.append("  sg13g2_tiehi tie (.L_HI(rb));")
    prev = "din"
    for k in range(n):
        q = "dout" if k == n - 1 else f"q{k}"
        L.append(f"  sg13g2_dfrbp_1 ff{k} (.CLK(clk), .D({prev}), .RESET_B(rb), .Q({q}), .Q_N(qn{k}));")
        prev = q
    L.append("endmodule")
    return "\n".join(L) + "\n"


def build(a):
    top = f"cmos_reg{a.stages}"
    out = os.path.abspath(a.out or os.path.join(ROOT, "build", top))
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    summary = {"stages": a.stages, "top": top}
    vpath = os.path.join(out, top + ".v")
    with open(vpath, "w") as f:
        f.write(verilog(a.stages, top))
    core = math.ceil(math.sqrt(a.stages * DFF_AREA_UM2 / 0.45) / 3.78) * 3.78
    env = dict(os.environ, OUT=out, TOP=top, VERILOG=vpath, CORE_UM=f"{core:.2f}", THREADS=str(a.threads),
               PDK_ROOT=PDK_ROOT, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    t = time.time()
    with open(os.path.join(out, "pnr.log"), "w") as log:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "cmos_reg.tcl")],
                           cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT, timeout=7200)
    txt = open(os.path.join(out, "pnr.log")).read()
    drv = re.findall(r"ETCHPHASE detailed route violations: (\d+)", txt)
    if r.returncode != 0 or not drv:
        print(f"OpenROAD failed (exit {r.returncode}); see {out}/pnr.log", file=sys.stderr)
        return 1
    summary["route_violations"] = int(drv[0])
    summary["instances"] = {k: int(v) for k, v in re.findall(r"ETCHPHASE instances (\S+) (\d+)", txt)}
    summary["core_um"] = core
    step("pnr", t, f"{core:.1f} um core, route violations {drv[0]}; {summary['instances']}")
    t = time.time()
    gds = os.path.join(out, top + ".gds")
    m = subprocess.run([kit.python_exe(), os.path.join(HERE, "merge.py"), "--def", os.path.join(out, top + ".def"),
                        "--lef", os.path.join(KIT_SC, "lef", "sg13g2_stdcell.lef"),
                        "--gds", os.path.join(KIT_SC, "gds", "sg13g2_stdcell.gds"), "--top", top, "--out", gds],
                       capture_output=True, text=True)
    if m.returncode != 0:
        print(m.stdout + m.stderr, file=sys.stderr)
        return 1
    step("merge", t, m.stdout.strip())
    # The block's CDL from the routed netlist (CTS buffers, fillers dropped by write_verilog).
    t = time.time()
    cdl = os.path.join(out, top + ".cdl")
    import importlib.util  # flow/block/run.py: parse_netlist, subckts (flow/chain has its own run.py)
    spec = importlib.util.spec_from_file_location("block_run", os.path.join(ROOT, "flow", "block", "run.py"))
    block = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(block)
    ports, insts = block.parse_netlist(os.path.join(out, top + "_routed.v"))
    lib = block.subckts(os.path.join(KIT_SC, "cdl", "sg13g2_stdcell.cdl"))
    used = sorted({mm for mm, _, _ in insts})
    L = [f"* {top}: written by flow/chain/cmos_reg.py from OpenROAD's routed netlist; kit subcircuits"]
    L += [lib[u][1] for u in used]
    L.append(f".SUBCKT {top} {' '.join(ports)} VDD VSS")
    for master, inst, pins in insts:
        L.append(f"X{inst} " + " ".join(p if p in ("VDD", "VSS") else pins.get(p, f"nc_{inst}_{p}") for p in lib[master][0])
                 + f" {master}")
    L.append(".ENDS")
    with open(cdl, "w") as f:
        f.write("\n".join(L) + "\n")
    v, secs = kit.lvs(gds, cdl, top, os.path.join(out, "lvs"))
    summary["lvs"] = v
    summary["lvs_s"] = round(secs, 1)
    step("lvs", t, f"kit LVS {v}")
    t = time.time()
    e = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "extract", "extract.py"), "--gds-dir", out, "--cells", top,
                        "--out", os.path.join(out, "extract")], capture_output=True, text=True)
    if e.returncode != 0:
        print(e.stdout[-800:] + e.stderr[-800:], file=sys.stderr)
        return 1
    step("extract", t, e.stdout.strip().splitlines()[-1] if e.stdout.strip() else "")
    summary["total_s"] = round(time.time() - t0, 1)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    ok = summary["route_violations"] == 0 and v == "match"
    print(f"{top}: {'clean' if ok else 'NOT clean'} in {summary['total_s']} s -> {out}")
    return 0 if ok else 1


def sim(a):
    d = os.path.abspath(a.dir)
    summ = json.load(open(os.path.join(d, "summary.json")))
    top, n = summ["top"], summ["stages"]
    section, vdd, temp = S.CORNERS[a.corner]
    with open(os.path.join(d, "extract", top + ".spice")) as f:
        text = re.sub(r"\n\+", " ", f.read())
    text = "\n".join(l + " pre_layout=0" if l.startswith("X") and re.search(r" sg13_[lh]v_", l) else l
                     for l in text.splitlines())
    text, n_dev, n_inst = S.merge_parallel(text)
    ports = [l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt " + top.lower())][0]
    o = dict(S.OPTS[a.opts])
    if a.reltol:
        o["reltol"] = a.reltol
    if a.steps:
        o["steps"] = a.steps
    out = os.path.abspath(a.out or os.path.join(d, "sim"))
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    fr = a.f_mhz * 1e6
    Tc = 1 / fr
    bits = S.pattern(a.bits + 4)
    nets = {"clk": "ck", "din": "di", "dout": "dout", "VDD": "vdd", "VSS": "0"}
    inst = "XREG " + " ".join(nets.get(p, p.lower()) for p in ports) + f" {top}"
    # Floating nets without devices (the extractor exports them as NC_* ports: dummy diffusion and
    # poly of the fill cells): left floating, with 1 Tohm to ground for the DC solution.
    floating = [f"RNC{i} {p.lower()} 0 1e12" for i, p in enumerate(p for p in ports if p.startswith("NC_"))]
    lines = [f"* {top} ({n} x sg13g2_dfrbp_1, extracted) at {a.f_mhz:g} MHz ({a.corner})"] + S.libs_for(text, section) + \
        [f".temp {temp}", S.options_line(o), text, f"VDD vdd 0 {vdd}",
         f"VCK ck 0 PULSE(0 {vdd} {Tc / 2:.6e} {Tc / 200:.6e} {Tc / 200:.6e} {Tc / 2 - Tc / 200:.6e} {Tc:.6e})",
         S.din_pwl(bits, Tc / 4, Tc, vdd).replace("VDIN din", "VDIN di"), inst] + floating
    # Bit i is on D from Tc/4 + i Tc and taken by the edge at Tc/2 + i Tc; the last stage shows it
    # n - 1 edges later. Run until the last bit is out.
    tstop = (n + len(bits) + 1) * Tc
    save = "v(dout) i(vdd)"
    lines += [".control", f"save {save}", f"tran {Tc / o['steps']:.4e} {tstop:.6e} 0 {Tc / o['steps']:.4e}",
              f"wrdata cmos.dat {save}", "quit", ".endc", ".end"]
    t0 = time.time()
    secs = S.run("\n".join(lines) + "\n", out)
    t, cols = pcglib.read_wrdata(os.path.join(out, "cmos.dat"))
    got, want = [], []
    for i, b in enumerate(bits):
        ts = Tc / 2 + (i + n - 1) * Tc + Tc / 2
        j = min(bisect.bisect_left(t, ts), len(t) - 1)
        got.append(1 if cols[0][j] > vdd / 2 else 0)
        want.append(b)
    ok = got == want
    c0, c1 = n * Tc + Tc / 2, (n + a.bits) * Tc + Tc / 2
    e_c = pcglib.integrate(t, [-vdd * i for i in cols[1]], c0, c1) / a.bits
    res = {"top": top, "stages": n, "f_MHz": a.f_mhz, "corner": a.corner, "opts": dict(o, name=a.opts, abs=S.ABS),
           "devices": n_dev, "instances_after_merge": n_inst, "instances": summ.get("instances"),
           "E_per_cycle_fJ": e_c * 1e15, "E_per_bit_per_stage_fJ": e_c / n * 1e15, "P_total_uW": e_c * fr * 1e6,
           "pattern_ok": ok, "bits_right": sum(g == w for g, w in zip(got, want)), "bits": len(want),
           "window_cycles": [n, n + a.bits], "sim_s": round(secs, 1)}
    with open(os.path.join(out, "cmos.json"), "w") as f:
        json.dump(res, f, indent=1)
    print(f"[cmos] {n} x dfrbp_1 (extracted, {n_dev} devices as {n_inst} instances) at {a.f_mhz:.3f} MHz: pattern "
          f"{'ok' if ok else 'WRONG'} ({res['bits_right']}/{len(want)} bits); {e_c * 1e15:.1f} fJ per cycle = "
          f"{e_c / n * 1e15:.3f} fJ per bit per stage, {e_c * fr * 1e6:.2f} uW; options {a.opts} "
          f"({time.time() - t0:.0f} s)", flush=True)
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    b = sp.add_parser("build")
    b.add_argument("--stages", type=int, required=True)
    b.add_argument("--out")
    b.add_argument("--threads", type=int, default=4)
    s = sp.add_parser("sim")
    s.add_argument("--dir", required=True)
    s.add_argument("--f-mhz", type=float, required=True)
    s.add_argument("--bits", type=int, default=16)
    s.add_argument("--corner", default="typ", choices=list(S.CORNERS))
    s.add_argument("--opts", default="conv", choices=list(S.OPTS))
    s.add_argument("--reltol", type=float)
    s.add_argument("--steps", type=int)
    s.add_argument("--out")
    a = ap.parse_args()
    if a.cmd == "build":
        if a.stages < 2:
            print("cmos_reg.py: --stages of at least 2", file=sys.stderr)
            return 2
        return build(a)
    return sim(a)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as e:
        print(f"{os.path.basename(__file__)}: error: {e}", file=sys.stderr)
        sys.exit(1)
