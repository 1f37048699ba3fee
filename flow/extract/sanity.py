#!/usr/bin/env python3
"""Sanity simulation of an extracted cell in ngspice with the kit's models.

    sanity.py [--extract-dir build/extract] [--cell pfal_buf_x1] [--rc] [--out DIR]

Writes DIR/sanity.sp (default build/extract/sanity/<cell>[.rc]/), copies the kit's .spiceinit
beside it, runs ngspice (PDK=ihp-sg13g2, .lib cornerMOSlv.lib mos_tt) and prints the measured
values.  Bench: one trapezoidal power clock on PC, 0 -> 1.2 V at 1 MHz in quarters (rise 250 ns,
hold 250 ns, fall 250 ns, wait 250 ns); VDD = 1.2 V on the well; A = 1.2 V and A_N = 0 held
(ideal sources); 10 fF on Y and Y_N.  The subcircuit is instantiated by port NAME from
<cell>.ports.json (well -> VDD, substrate -> VSS, phase tracks -> VSS), never by position.
Pass: during the hold quarter of the third cycle min(Y) >= 1.10 V and max(Y_N) <= 0.10 V, and at
the end of the wait quarter Y <= 0.10 V (Y returned its charge to PC).  Exit 1 otherwise.
This proves the extracted netlist runs in ngspice; it is not the characterisation bench.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = pdk.PDK_ROOT

VHI = 1.2
T = 1e-6             # period
Q = T / 4            # quarter


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--extract-dir", default=os.path.join(REPO, "build/extract"))
    ap.add_argument("--cell", default="pfal_buf_x1")
    ap.add_argument("--rc", action="store_true", help="use <cell>.rc.spice")
    ap.add_argument("--out")
    a = ap.parse_args()

    net = os.path.abspath(os.path.join(a.extract_dir, a.cell + (".rc.spice" if a.rc else ".spice")))
    side = json.load(open(os.path.join(a.extract_dir, a.cell + ".ports.json")))
    out = a.out or os.path.join(REPO, "build/extract/sanity", a.cell + (".rc" if a.rc else ""))
    os.makedirs(out, exist_ok=True)
    spiceinit.write(out)
    first = open(net).readline().strip()

    conn = {"A": "a", "A_N": "an", "Y": "y", "Y_N": "yn", "PC": "pc", "VDD": "vdd", "VSS": "0"}
    if side.get("well") and side["well"] != "VDD":
        conn[side["well"]] = "vdd"
    if side.get("substrate") and side["substrate"] != "VSS":
        conn[side["substrate"]] = "0"
    for t in side.get("tracks", {}):
        conn[t] = "0"
    missing = [p for p in side["ports"] if p not in conn]
    if missing:
        sys.exit(f"error: no connection for ports {missing} of {a.cell}")
    inst = "XDUT " + " ".join(conn[p] for p in side["ports"]) + " " + a.cell

    hold0, hold1 = 2 * T + Q + 5e-9, 2 * T + 2 * Q - 5e-9
    wait_end = 3 * T - 5e-9
    deck = f"""* sanity bench for the extracted {a.cell} (flow/extract/sanity.py)
* netlist: {net}
* {first.lstrip('* ')}
.lib cornerMOSlv.lib mos_tt
.include {net}
{inst}
VPC pc 0 PULSE(0 {VHI} 0 {Q:g} {Q:g} {Q:g} {T:g})
VDD vdd 0 {VHI}
VA a 0 {VHI}
VAN an 0 0
CY y 0 10f
CYN yn 0 10f
.tran 0.5n {3 * T:g}
.control
run
meas tran ymin MIN v(y) from={hold0:g} to={hold1:g}
meas tran ynmax MAX v(yn) from={hold0:g} to={hold1:g}
meas tran yend FIND v(y) AT={wait_end:g}
meas tran ynend FIND v(yn) AT={wait_end:g}
meas tran ymid FIND v(y) AT={2 * T + Q / 2:g}
let ppc = -v(pc)*i(VPC)
let pvdd = -v(vdd)*i(VDD)
meas tran epc INTEG ppc from={2 * T:g} to={3 * T:g}
meas tran evdd INTEG pvdd from={2 * T:g} to={3 * T:g}
meas tran ivdd AVG i(VDD) from={2 * T:g} to={3 * T:g}
meas tran ipc AVG i(VPC) from={2 * T:g} to={3 * T:g}
echo RESULT ymid=$&ymid ymin=$&ymin ynmax=$&ynmax yend=$&yend ynend=$&ynend ivdd=$&ivdd ipc=$&ipc epc=$&epc evdd=$&evdd
.endc
.end
"""
    with open(os.path.join(out, "sanity.sp"), "w") as f:
        f.write(deck)
    env = pdk.env()
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "sanity.sp"], cwd=out, capture_output=True, text=True,
                       env=env, stdin=subprocess.DEVNULL)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    with open(os.path.join(out, "ngspice.log"), "w") as f:
        f.write(log)
    m = re.search(r"RESULT (.*)", log)
    if not m:
        print(log[-3000:])
        sys.exit(f"error: ngspice gave no result (exit {p.returncode}), see {out}/ngspice.log")
    r = {k: float(v) for k, v in (kv.split("=") for kv in m.group(1).split())}
    errs = [l for l in log.splitlines() if re.search(r"error|singular|abort", l, re.I)]
    print(f"{a.cell}{' (R+C)' if a.rc else ''}: {first.lstrip('* ')}")
    print(f"  ngspice {dt:.1f} s, deck {out}/sanity.sp")
    print(f"  hold (PC = 1.2 V), cycle 3: min V(Y) = {r['ymin']:.4f} V, max V(Y_N) = {r['ynmax']:.4f} V")
    print(f"  mid-rise (PC = 0.6 V):      V(Y) = {r['ymid']:.4f} V")
    print(f"  end of wait (PC = 0):       V(Y) = {r['yend']:.4f} V, V(Y_N) = {r['ynend']:.4f} V")
    print(f"  mean current over cycle 3: VDD {r['ivdd'] * 1e12:.3f} pA, PC {r['ipc'] * 1e9:.4f} nA")
    print(f"  energy drawn over cycle 3 (net of recovered charge): PC {r['epc'] * 1e15:.4f} fJ, "
          f"VDD {r['evdd'] * 1e15:.6f} fJ")
    ok = r["ymin"] >= 1.10 and r["ynmax"] <= 0.10 and r["yend"] <= 0.10 and not errs
    for e in errs:
        print("  ngspice: " + e)
    print("  PASS" if ok else "  FAIL")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
