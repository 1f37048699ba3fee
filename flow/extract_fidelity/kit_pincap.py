#!/usr/bin/env python3
"""An outside reference for the pre_layout question: the kit's own cells' input capacitance in the
kit's typ Liberty (IHP's characterisation) against the same cells simulated here four ways.

    kit_pincap.py [--cells inv_1,inv_2,buf_1,nand2_1,nor2_1,xor2_1] [--work build/extract_fidelity/kit]
                  [--json OUT.json] [--fault strip-areas]

For each kit cell (sg13g2_<name>) the layout comes from the kit's GDS and is extracted with Magic
exactly as flow/extract/extract.py extracts ours (its Magic script: ext2spice lvs, hierarchy off,
cthresh 0, C only).  Netlists:
  sch1  the kit's schematic netlist (libs.ref/.../spice), models pre_layout=1
  sch0  the same, pre_layout=0
  mag0  Magic C only, pre_layout=0     (what lib/char does for our cells)
  mag1  Magic C only, pre_layout=1
  (--fault strip-areas: mag0 with every device's as/ad/ps/pd removed, "mag0-noarea")
Bench (typ, mos_tt, 1.2 V, 25 C): the pin driven by an ideal source, 0 -> 1.2 V in 40 ps at 1 ns
and back at 3 ns; the other inputs at their non-controlling level; the output unloaded.  The pin
capacitance is the charge the source delivers over each edge / 1.2 V (rise and fall), averaged,
against the Liberty's `capacitance` of that pin.  Options reltol 1e-5, abstol 1e-15,
vntol 1e-8, chgtol 1e-18, maximum step 1 ps.

Exit 0; 1 when a simulation fails; 2 on bad input.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "extract"))
sys.path.insert(0, HERE)
import extract  # noqa: E402  (the project's Magic run, same options as for our cells)
from fidelity import AREA_RE, with_pre_layout  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

PDK_ROOT = pdk.PDK_ROOT
LIBREF = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell")
GDS = os.path.join(LIBREF, "gds/sg13g2_stdcell.gds")
SPICE = os.path.join(LIBREF, "spice/sg13g2_stdcell.spice")
LIB = os.path.join(LIBREF, "lib/sg13g2_stdcell_typ_1p20V_25C.lib")
VDD = 1.2
# pin measured, the other inputs at their non-controlling level
PINS = {"inv_1": ("A", {}), "inv_2": ("A", {}), "buf_1": ("A", {}), "nand2_1": ("A", {"B": 1}),
        "nor2_1": ("A", {"B": 0}), "xor2_1": ("A", {"B": 0})}
VARIANTS = ["sch1", "sch0", "mag0", "mag1"]


class Bad(Exception):
    pass


def liberty_cap(cell, pin):
    """capacitance (fF) of pin in cell of the kit's typ Liberty."""
    with open(LIB) as f:
        t = f.read()
    i = t.find(f"cell ({cell}) {{")
    if i < 0:
        raise Bad(f"{cell}: not in {LIB}")
    j = t.find("\n  cell (", i + 10)
    seg = t[i:j if j > 0 else len(t)]
    m = re.search(r"pin \(" + pin + r"\) \{(.*?)capacitance : ([0-9.eE-]+);", seg, re.S)
    if not m:
        raise Bad(f"{cell}: no capacitance of pin {pin} in {LIB}")
    return float(m.group(2)) * 1e3


def subckt(text, cell):
    """(.subckt ... .ends text of cell, its ports)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+" + cell + r"\s+([^\n]*)\n(.*?)^\.ends", joined, re.S | re.M | re.I)
    if not m:
        raise Bad(f"no .subckt {cell}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    return f".subckt {cell} {m.group(1)}\n{m.group(2)}.ends", ports


def magic_netlist(cell, work):
    d = os.path.join(work, "magic", cell)
    extract.run_magic(cell, GDS, d, rc=False)
    with open(os.path.join(d, cell + ".magic.spice")) as f:
        return f.read()


def deck(cell, body, ports, pin, others):
    lines = [f"* pin capacitance {cell}.{pin}", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
             ".options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18", body, f"VDD vdd 0 {VDD}"]
    conn = {"VDD": "vdd", "VSS": "0", pin: "in"}
    for p, v in others.items():
        conn[p] = "vdd" if v else "0"
    inst = []
    for p in ports:
        if p in conn:
            inst.append(conn[p])
        elif p.upper() in ("VSUBS", "SUB", "VSUB"):
            inst.append("0")
        else:
            inst.append(f"n_{p}")   # the output (unloaded)
    lines.append("XDUT " + " ".join(inst) + f" {cell}")
    lines.append(f"VIN in 0 PWL(0 0 1n 0 1.04n {VDD} 3n {VDD} 3.04n 0 5n 0)")
    lines.append(".tran 1p 5n 0 1p")
    lines += [".control", "set noaskquit", "run",
              "meas tran qr integ i(VIN) from=0.9n to=2.9n", "meas tran qf integ i(VIN) from=2.9n to=4.9n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(d, text):
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(text)
    env = pdk.env(OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    got = dict(re.findall(r"^(q[rf])\s*=\s*(\S+)", p.stdout, re.M))
    if p.returncode != 0 or len(got) != 2:
        raise RuntimeError(f"ngspice failed, see {d}/ngspice.log")
    # the source delivers charge into the pin: i(VIN) is negative on the rise
    return (-float(got["qr"]) / VDD * 1e15 + float(got["qf"]) / VDD * 1e15) / 2


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", default=",".join(PINS))
    ap.add_argument("--work", default=os.path.join("build", "extract_fidelity", "kit"))
    ap.add_argument("--fault", choices=["strip-areas"], action="append", default=[])
    ap.add_argument("--json")
    a = ap.parse_args()
    cells = [c for c in a.cells.split(",") if c]
    bad = [c for c in cells if c not in PINS]
    if bad or not cells:
        raise Bad(f"unknown kit cell(s) {bad} (known: {','.join(PINS)})")
    for f in (GDS, SPICE, LIB, spiceinit.KIT_SPICEINIT):
        if not os.path.isfile(f):
            raise Bad(f"{f}: missing (PDK_ROOT={PDK_ROOT})")
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    with open(SPICE) as f:
        sch_all = f.read()
    variants = VARIANTS + (["mag0-noarea"] if "strip-areas" in a.fault else [])
    rows, failed = [], []
    for short in cells:
        cell = "sg13g2_" + short
        pin, others = PINS[short]
        sch, sports = subckt(sch_all, cell)
        mag, mports = subckt(magic_netlist(cell, work), cell)
        if not all(p in mports for p in ("VDD", "VSS", pin)):
            raise Bad(f"{cell}: Magic's ports {mports} lack VDD, VSS or {pin}")
        lib = liberty_cap(cell, pin)
        row = {"cell": cell, "pin": pin, "liberty_ff": lib,
               "magic_devices": sum(1 for l in mag.splitlines() if l.startswith("X")),
               "magic_devices_with_areas": sum(1 for l in mag.splitlines() if l.startswith("X")
                                               and all(re.search(rf"\s{k}=", l) for k in ("as", "ad", "ps", "pd")))}
        for v in variants:
            if v.startswith("sch"):
                body, ports = with_pre_layout(sch, int(v[3])), sports
            elif v == "mag0-noarea":
                body = with_pre_layout("\n".join(AREA_RE.sub("", l) if l.startswith("X") else l
                                                 for l in mag.splitlines()), 0)
                ports = mports
            else:
                body, ports = with_pre_layout(mag, int(v[3])), mports
            try:
                row[v + "_ff"] = run(os.path.join(work, "runs", f"{short}_{v}"), deck(cell, body, ports, pin, others))
            except RuntimeError as e:
                failed.append(f"{cell} {v}: {e}")
        rows.append(row)
    head = f"{'cell':16} {'pin':3} {'Liberty':>8} " + " ".join(f"{v:>12}" for v in variants)
    print(head)
    for r in rows:
        vals = []
        for v in variants:
            x = r.get(v + "_ff")
            vals.append(f"{x:6.3f}({(x / r['liberty_ff'] - 1) * 100:+4.0f}%)" if x is not None else f"{'-':>12}")
        print(f"{r['cell']:16} {r['pin']:3} {r['liberty_ff']:8.3f} " + " ".join(vals))
    if a.json:
        with open(a.json + ".tmp", "w") as f:
            json.dump({"rows": rows, "failed": failed}, f, indent=1)
        os.replace(a.json + ".tmp", a.json)
    for f in failed:
        print(f"KIT PINCAP FAIL {f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Bad as e:
        print(f"kit_pincap.py: {e}", file=sys.stderr)
        sys.exit(2)
