#!/usr/bin/env python3
"""The test chip (issue 12), end to end: `etchphase chip --pads --seal --out build/chip` runs this.

  chip.py build --out DIR [--pads] [--seal] [--no-core] [--bin B] [--threads N]
          [--fault swap|noseal]   (planted faults: two pads swapped in the layout; the seal ring left out)
          [--reuse-blocks DIR]    (chain/ and ref/ of an earlier build) [--no-fill] (stop before the filler)

Steps (each prints a line with its time, all go to DIR/summary.json):
  chain   flow/chain/run.py --stages 32 (etchphase chain, OpenROAD route, merge, LEF), its sign-off
          left to the chip's
  ref     the CMOS reference block (flow/chip/ref.tcl on the Verilog of flow/chip/desc.py), merged
  top     chip_top.v, OpenROAD: pad ring (platform pad.tcl conventions), blocks, routing (top.tcl)
  merge   DEF + the kit's io GDS, the platform's bond pad, the blocks' GDS -> one GDS; the bond pads
          labelled with the net of their pad's pad-side pin as the routed DEF has it
  seal    the kit's sealring.py (KLayout batch, SG13_dev PCell) around the die
  fill    the kit's filler.py (Activ/GatPoly, Metal1-5, TopMetal1-2 fill)
  cdl     chip_top.cdl written from the description (flow/chip/desc.py), never extracted
Writes DIR/chip_top.gds (final), DIR/chip_top.v, DIR/chip_top.cdl, DIR/pads.md (the pad table).
Exit 0 when every step finished, 1 when one failed (its log named), 2 on bad input.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "flow", "signoff"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import desc  # noqa: E402
import kit  # noqa: E402
import pdk  # noqa: E402  (the kit's location, its check, the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_SC = pdk.path("libs.ref", "sg13g2_stdcell")
KIT_IO = pdk.path("libs.ref", "sg13g2_io")
PLAT = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2")
KLAYOUT_TECH = pdk.path("libs.tech", "klayout")
REF_CELLS = ["cmos_clkmux2", "cmos_icg"]
# where the blocks sit in the core (lower left corners, um); the core is [CORE_LO, CORE_HI]^2
PLACE = {"u_chain": (desc.CORE_LO + 200.0, desc.CORE_LO + 150.0), "u_ref": (desc.CORE_LO + 60.0, desc.CORE_LO + 280.0)}


class StepError(Exception):
    pass


def step(summary, name, t0, msg):
    secs = round(time.time() - t0, 1)
    summary.setdefault("steps", {})[name] = {"s": secs, "msg": msg}
    print(f"[{name}] {msg} ({secs} s)", flush=True)


def run(cmd, log, env=None, cwd=None, timeout=7200):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd, timeout=timeout)
    with open(log, errors="replace") as f:
        return r.returncode, f.read()


def klayout_env():
    return kit.kit_env({"KLAYOUT_PATH": KLAYOUT_TECH})


def signal_lef(src, dst):
    """The block's LEF for the chip's router: every pin USE SIGNAL. The chip routes the blocks'
    supplies and phases as ordinary nets (each domain has its own pad); a USE POWER pin on a net
    the Verilog declares as a wire stops the detailed router (kit-notes, DRT-0307)."""
    with open(src) as f:
        text = f.read()
    text = re.sub(r"USE (POWER|GROUND|CLOCK) ;", "USE SIGNAL ;", text)
    with open(dst, "w") as f:
        f.write(text)


def build_chain(a, out, summary):
    t = time.time()
    d = os.path.join(out, "chain")
    rc, txt = run([sys.executable, os.path.join(ROOT, "flow", "chain", "run.py"), "--stages", str(desc.STAGES),
                   "--out", d, "--bin", a.bin, "--threads", str(a.threads), "--no-signoff"],
                  os.path.join(out, "chain.log"), env=pdk.env())
    if rc != 0:
        raise StepError(f"chain: flow/chain/run.py exit {rc}; see {out}/chain.log")
    with open(os.path.join(d, "summary.json")) as f:
        s = json.load(f)
    summary["chain"] = {k: s.get(k) for k in ("construct", "route_violations", "lef")}
    step(summary, "chain", t, f"{s.get('construct', '')}; route violations {s.get('route_violations')}")
    return os.path.join(d, "chain32.lef"), os.path.join(d, "chain32.gds"), os.path.join(d, "chain32.cdl")


def build_ref(a, out, summary):
    t = time.time()
    d = os.path.join(out, "ref")
    os.makedirs(d, exist_ok=True)
    for c in REF_CELLS:
        p = subprocess.run([a.bin, "cell", c, "--out", os.path.join(d, "cells")], capture_output=True, text=True)
        if p.returncode != 0:
            raise StepError(f"ref: etchphase cell {c}: {p.stderr.strip()}")
    with open(os.path.join(d, "cmos_ref.v"), "w") as f:
        f.write(desc.ref_verilog())
    with open(os.path.join(d, "cmos_ref_body.cdl"), "w") as f:
        f.write(desc.ref_cdl())
    env = dict(os.environ, OUT=d, VERILOG=os.path.join(d, "cmos_ref.v"),
               ETCHPHASE_LEF=os.path.join(ROOT, "lib", "lef", "etchphase_sg13g2.lef"),
               ETCHPHASE_LIB=os.path.join(ROOT, "lib", "liberty", "etchphase_cmos_typ_1p20V_25C.lib"),
               CORE_W="60.48", CORE_H="60.48", THREADS=str(a.threads), PDK_ROOT=PDK_ROOT, FLOW_HOME=FLOW_HOME,
               OMP_WAIT_POLICY="PASSIVE")
    rc, txt = run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "ref.tcl")],
                  os.path.join(d, "pnr.log"), env=env, cwd=d)
    drv = re.findall(r"ETCHPHASE detailed route violations: (\d+)", txt)
    if rc != 0 or not drv:
        raise StepError(f"ref: OpenROAD exit {rc}; see {d}/pnr.log")
    if int(drv[0]) != 0:
        raise StepError(f"ref: {drv[0]} detailed route violations; see {d}/route_drc.rpt")
    inst = {k: int(v) for k, v in re.findall(r"ETCHPHASE instances (\S+) (\d+)", txt)}
    # the routed netlist must be the description's (no cell added or resized) apart from fillers
    want = {"sg13g2_dfrbp_1": desc.STAGES, "cmos_clkmux2": 1, "cmos_icg": 1, "sg13g2_buf_8": 1, "sg13g2_tiehi": 1}
    got = {k: v for k, v in inst.items() if not k.startswith("sg13g2_fill")}
    if got != want:
        raise StepError(f"ref: routed block holds {got}, the description {want}")
    gds = os.path.join(d, "cmos_ref.gds")
    cells_gds = [os.path.join(d, "cells", c + ".gds") for c in REF_CELLS]
    cmd = [kit.python_exe(), os.path.join(ROOT, "flow", "chain", "merge.py"), "--def", os.path.join(d, "cmos_ref.def"),
           "--lef", os.path.join(ROOT, "lib", "lef", "etchphase_sg13g2.lef"), "--gds",
           os.path.join(KIT_SC, "gds", "sg13g2_stdcell.gds"), "--top", "cmos_ref", "--out", gds]
    for g in cells_gds:
        cmd += ["--gds", g]
    rc, txt = run(cmd, os.path.join(d, "merge.log"))
    if rc != 0:
        raise StepError(f"ref: merge exit {rc}; see {d}/merge.log")
    # the block's CDL: the kit's and etchphase's subcircuits it uses, then the description's
    lib = subckts(os.path.join(KIT_SC, "cdl", "sg13g2_stdcell.cdl"))
    for c in REF_CELLS:
        lib.update(subckts(os.path.join(ROOT, "cdl", c + ".cdl")))
    with open(os.path.join(d, "cmos_ref.cdl"), "w") as f:
        f.write("".join(lib[m] for m in ["sg13g2_dfrbp_1", "sg13g2_buf_8", "sg13g2_tiehi"] + REF_CELLS) + desc.ref_cdl())
    summary["ref"] = {"instances": inst, "route_violations": int(drv[0])}
    step(summary, "ref", t, f"cmos_ref: {inst}, route violations {drv[0]}")
    return os.path.join(d, "cmos_ref.lef"), gds


def subckts(path):
    out, cur, lines = {}, None, []
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT":
                cur, lines = w[1], [line]
            elif cur:
                lines.append(line)
                if w and w[0].upper() == ".ENDS":
                    out[cur] = "".join(lines)
                    cur = None
    return out


def io_lef(out):
    """The io LEF for the chip's router: sg13g2_IOPadAnalog's pad pin with its core-edge port only
    (its other port is the bond side, 0..3 um from the pad's outer edge; the router took it and
    crossed the ring to reach it). The layout is the kit's GDS, unchanged."""
    with open(os.path.join(KIT_IO, "lef", "sg13g2_io.lef")) as f:
        text = f.read()
    m = re.search(r"(MACRO sg13g2_IOPadAnalog\b.*?  PIN pad\n)(.*?)(  END pad\n)", text, re.S)
    if not m:
        raise StepError("io LEF: no PIN pad in MACRO sg13g2_IOPadAnalog")
    ports = re.findall(r"    PORT\n.*?    END\n", m.group(2), re.S)
    keep = [p for p in ports if all(float(y) >= 170.0 for y in re.findall(r"RECT\s+[-\d.]+\s+([-\d.]+)", p))]
    if len(keep) != 1:
        raise StepError(f"io LEF: sg13g2_IOPadAnalog pad pin has {len(keep)} core-edge ports, expected 1")
    head = m.group(2)[:m.group(2).index("    PORT")]
    text = text[:m.start(2)] + head + keep[0] + text[m.end(2):]
    dst = os.path.join(out, "sg13g2_io_route.lef")
    with open(dst, "w") as f:
        f.write(text)
    return dst


def build_top(a, out, summary, blocks):
    t = time.time()
    iolef = io_lef(out)
    v = os.path.join(out, "chip_top.v")
    with open(v, "w") as f:
        f.write(desc.top_verilog(core=bool(blocks)))
    lefs = []
    for name, (lef, _gds) in blocks.items():
        dst = os.path.join(out, name + "_signal.lef")
        signal_lef(lef, dst)
        lefs.append(dst)
    side = {s: " ".join(p[2] for p in desc.pads() if p[0] == s) for s in desc.SIDES}
    place = " ".join(f"{k} {x:.2f} {y:.2f}" for k, (x, y) in PLACE.items()) if blocks else ""
    env = dict(os.environ, OUT=out, VERILOG=v, BLOCK_LEFS=" ".join(lefs), IO_LEF=iolef, DIE=f"{desc.DIE:.2f}",
               IO_LENGTH=f"{desc.IO_LENGTH:.2f}", IO_OFFSET=f"{desc.IO_OFFSET:.2f}", BONDPAD=f"{desc.BONDPAD:.2f}",
               PADS_SOUTH=side["south"], PADS_EAST=side["east"], PADS_NORTH=side["north"], PADS_WEST=side["west"],
               PLACE=place, ROUTE="1" if blocks else "0", THREADS=str(a.threads), PDK_ROOT=PDK_ROOT,
               FLOW_HOME=FLOW_HOME, OMP_WAIT_POLICY="PASSIVE")
    rc, txt = run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "top.tcl")],
                  os.path.join(out, "top.log"), env=env, cwd=out)
    inst = {k: int(n) for k, n in re.findall(r"ETCHPHASE instances (\S+) (\d+)", txt)}
    if rc != 0 or not inst or "ETCHPHASE error" in txt:
        raise StepError(f"top: OpenROAD exit {rc}; see {out}/top.log")
    msg = f"{desc.DIE:.0f} x {desc.DIE:.0f} um die, {len(desc.pads())} pads"
    if blocks:
        drv = re.findall(r"ETCHPHASE detailed route violations: (\d+)", txt)
        if not drv or int(drv[0]) != 0:
            raise StepError(f"top: detailed route violations {drv[0] if drv else '?'}; see {out}/route_drc.rpt")
        msg += f", route violations {drv[0]}"
    summary["top"] = {"instances": inst, "die_um": desc.DIE}
    step(summary, "top", t, msg + f"; {sum(inst.values())} instances")
    return os.path.join(out, "chip_top.def"), [iolef] + lefs


def merge(a, out, summary, deff, lefs, blocks):
    t = time.time()
    gds = [os.path.join(KIT_IO, "gds", "sg13g2_io.gds"), os.path.join(PLAT, "gds", "bondpad_70x70.gds")]
    gds += [g for _l, g in blocks.values()]
    dst = os.path.join(out, "chip_merged.gds")
    cmd = [kit.python_exe(), os.path.join(HERE, "merge_top.py"), "--def", deff, "--out", dst]
    for l in [os.path.join(PLAT, "lef", "bondpad_70x70.lef")] + lefs:
        cmd += ["--lef", l]
    for g in gds:
        cmd += ["--gds", g]
    if a.fault == "swap":
        cmd += ["--swap", "sg13g2_IOPad_lx0", "sg13g2_IOPad_pc0"]
    rc, txt = run(cmd, os.path.join(out, "merge.log"))
    if rc != 0:
        raise StepError(f"merge: exit {rc}; see {out}/merge.log")
    step(summary, "merge", t, txt.strip().splitlines()[-1])
    return dst


def seal(a, out, summary, src):
    t = time.time()
    dst = os.path.join(out, "chip_sealed.gds")
    if a.fault == "noseal" or not a.seal:
        shutil.copyfile(src, dst)
        step(summary, "seal", t, "no seal ring (" + ("planted fault" if a.fault == "noseal" else "--seal not given") + ")")
        return dst
    script = os.path.join(KLAYOUT_TECH, "tech", "scripts", "sealring.py")
    rc, txt = run(["klayout", "-n", "sg13g2", "-zz", "-r", script, "-rd", f"width={desc.DIE}", "-rd",
                   f"height={desc.DIE}", "-rd", f"input={src}", "-rd", f"output={dst}"],
                  os.path.join(out, "seal.log"), env=klayout_env())
    if rc != 0 or not os.path.exists(dst):
        raise StepError(f"seal: sealring.py exit {rc}; see {out}/seal.log")
    step(summary, "seal", t, f"kit sealring.py {desc.DIE:.0f} x {desc.DIE:.0f} um")
    return dst


def fill(a, out, summary, src):
    t = time.time()
    dst = os.path.join(out, "chip_top.gds")
    script = os.path.join(KLAYOUT_TECH, "tech", "scripts", "filler.py")
    rc, txt = run(["klayout", "-n", "sg13g2", "-zz", "-r", script, "-rd", f"output_file={dst}.tmp.gds", src],
                  os.path.join(out, "fill.log"), env=klayout_env())
    if rc != 0 or not os.path.exists(dst + ".tmp.gds"):
        raise StepError(f"fill: filler.py exit {rc}; see {out}/fill.log")
    os.replace(dst + ".tmp.gds", dst)
    step(summary, "fill", t, "kit filler.py (Activ/GatPoly, Metal1-5, TopMetal1-2)")
    return dst


def io_netlist(internal_sub=None):
    """The kit's io CDL (cdl/sg13g2_io.cdl) as the kit's LVS reader takes it, devices and connections
    as the kit wrote them:
    - continuation lines joined;
    - the resistor model "$[res_rppd]" written "$rppd" (the reader's form "R n1 n2 VAL $SUB=sub!
      $model ..."; as shipped it stops with "Can't find a value for a R, C or L device");
    - the substrate taps "XR2 vss sub! / ptap1 A=.. Perim=.." written "RXR2 vss sub! ptap1 A=..
      Perim=..": ptap1 is a device of the kit's deck (extracted as one, written with the prefix R
      by the deck's own netlist writer, read from an R line with TIE, WELL, A and Perim by its
      reader); as an X line the reader takes it for a call of a subcircuit that does not exist,
      and the 64 taps silently vanish from the comparison;
    - the substrate sub!: the CDL's "*.GLOBAL sub!" (a CDL statement behind its asterisk: one net
      through every cell) made explicit, as a pin "sub!" of every subcircuit that uses it, itself
      or through a subcircuit it calls, and passed on in each call. The top that places the io
      cells says which net the substrate is (chip_top: the core ground, flow/chip/desc.py). With
      internal_sub=CELL, CELL keeps sub! as an internal net (that cell alone as the top).
    The kit's spice/sg13g2_io.spi reads as an empty netlist in the kit's LVS."""
    with open(os.path.join(KIT_IO, "cdl", "sg13g2_io.cdl")) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"\$\[res_(\w+)\]", r"$\1", text)
    text, n = re.subn(r"^X(\S+)(\s+\S+\s+\S+)\s+/\s+ptap1\b", r"RX\1\2 ptap1", text, flags=re.M)
    if n == 0:
        raise StepError("io CDL: no ptap1 substrate tap found (the kit's io netlist changed?)")
    lines = text.splitlines()
    body, cur = {}, None
    for line in lines:
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            cur = w[1]
            body[cur] = []
        elif w and w[0].upper() == ".ENDS":
            cur = None
        elif cur and w and not line.startswith("*"):
            body[cur].append(w)
    uses = {c for c, ws in body.items() if any("sub!" in t.lower() for w in ws for t in w[1:])}
    grew = True
    while grew:
        grew = False
        for c, ws in body.items():
            if c not in uses and any(w[0][0].upper() == "X" and w[-1] in uses for w in ws):
                uses.add(c)
                grew = True
    out, cur = [], None
    for line in lines:
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            cur = w[1]
            if cur in uses and cur != internal_sub:
                line += " sub!"
        elif w and w[0][0].upper() == "X" and " / " in line and w[-1] in uses and w[-1] != internal_sub:
            line = line.replace(" / ", " sub! / ", 1)
        elif line.strip().upper() in ("*.GLOBAL SUB!", "*.PIN SUB!"):
            line = "* " + line.strip()[2:] + " (made explicit: a pin sub! of every subcircuit that uses it)"
        out.append(line)
    return "\n".join(out) + "\n"


def write_cdl(out, summary, blocks):
    """chip_top.cdl: the kit's io netlist (io_netlist), the blocks' CDL, and the chip's top written
    from the description."""
    t = time.time()
    iotext = io_netlist()
    io_pins = {m.group(1): [p for p in m.group(2).split() if "=" not in p]
               for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", iotext, re.M | re.I)}
    parts = [iotext]
    block_pins = {}
    for name in blocks:
        with open(blocks[name][2]) as f:
            text = f.read()
        parts.append(text)
        m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.M | re.I)
        if not m:
            raise StepError(f"cdl: no .SUBCKT {name} in {blocks[name][2]}")
        block_pins[name] = m.group(1).split()
    parts.append(desc.top_cdl(core=bool(blocks), block_pins=block_pins, io_pins=io_pins))
    with open(os.path.join(out, "chip_top.cdl"), "w") as f:
        f.write("\n".join(parts))
    step(summary, "cdl", t, "chip_top.cdl from the description")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    b = sp.add_parser("build")
    b.add_argument("--out", required=True)
    b.add_argument("--pads", action="store_true")
    b.add_argument("--seal", action="store_true")
    b.add_argument("--no-core", action="store_true", help="the pad ring alone (no blocks)")
    b.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    b.add_argument("--threads", type=int, default=4)
    b.add_argument("--fault", choices=["swap", "noseal"])
    b.add_argument("--reuse-blocks", help="take chain/ and ref/ from this build folder instead of building them")
    b.add_argument("--no-fill", action="store_true", help="stop before the filler (checks that look at the wiring "
                   "only: the pad check, LVS, the seal check); the result is not the chip and is named chip_nofill.gds")
    a = ap.parse_args()
    pdk.check("chip.py")
    if not a.pads:
        print("chip.py: the chip needs its pad ring (--pads)", file=sys.stderr)
        return 2
    if not os.path.exists(a.bin):
        print(f"chip.py: no etchphase binary at {a.bin}", file=sys.stderr)
        return 2
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    summary = {"die_um": desc.DIE, "pads": len(desc.pads()), "fault": a.fault}
    t0 = time.time()
    try:
        blocks = {}
        if not a.no_core:
            if a.reuse_blocks:
                src = os.path.abspath(a.reuse_blocks)
                for sub in ("chain", "ref"):
                    if not os.path.isdir(os.path.join(out, sub)) or os.path.realpath(os.path.join(out, sub)) != os.path.realpath(os.path.join(src, sub)):
                        if os.path.exists(os.path.join(out, sub)):
                            shutil.rmtree(os.path.join(out, sub))
                        shutil.copytree(os.path.join(src, sub), os.path.join(out, sub))
                d = os.path.join(out, "chain")
                blocks["chain32"] = (os.path.join(d, "chain32.lef"), os.path.join(d, "chain32.gds"), os.path.join(d, "chain32.cdl"))
                d = os.path.join(out, "ref")
                blocks["cmos_ref"] = (os.path.join(d, "cmos_ref.lef"), os.path.join(d, "cmos_ref.gds"), os.path.join(d, "cmos_ref.cdl"))
                for v in blocks.values():
                    for f in v:
                        if not os.path.exists(f):
                            raise StepError(f"--reuse-blocks: missing {f}")
            else:
                blocks["chain32"] = build_chain(a, out, summary)
                lef, gds = build_ref(a, out, summary)
                blocks["cmos_ref"] = (lef, gds, os.path.join(out, "ref", "cmos_ref.cdl"))
        deff, lefs = build_top(a, out, summary, {k: (v[0], v[1]) for k, v in blocks.items()})
        merged = merge(a, out, summary, deff, lefs, {k: (v[0], v[1]) for k, v in blocks.items()})
        sealed = seal(a, out, summary, merged)
        if a.no_fill:
            final = os.path.join(out, "chip_nofill.gds")
            os.replace(sealed, final)
            step(summary, "fill", time.time(), "skipped (--no-fill)")
        else:
            final = fill(a, out, summary, sealed)
        write_cdl(out, summary, blocks)
        with open(os.path.join(out, "pads.md"), "w") as f:
            f.write(desc.pad_table())
    except StepError as e:
        print(f"chip.py: {e}", file=sys.stderr)
        summary["error"] = str(e)
        with open(os.path.join(out, "summary.json"), "w") as f:
            json.dump(summary, f, indent=1)
        return 1
    summary["total_s"] = round(time.time() - t0, 1)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    print(f"chip_top: {final} ({summary['total_s']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
