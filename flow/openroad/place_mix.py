#!/usr/bin/env python3
"""OpenROAD places the library's double-height cells beside the kit's cells on its own rows
(initialize_floorplan -additional_sites AdbSite), lays the Metal1 followpin rails with pdngen, and
every supply pin of every cell is checked against the rail under it (flow/openroad/place_mix.tcl).

  place_mix.py [--bin target/release/etchphase] [--out build/place_mix] [--fault keep-rows|move]

--fault keep-rows runs pdngen with the AdbSite rows in place (the trap of kit-notes.md), --fault
move shifts one PFAL cell up by one CoreSite row after placement: both must fail the rail check.
Exit 0 when every instance is placed, check_placement is clean and every rail pin sits on its own
net; 1 otherwise; 2 on bad input.
"""
import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)

CELLS = ["pfal_buf_x1", "pfal_buf_x2", "pfal_inv_x1", "pfal_inv_x2", "pfal_and2_x1", "pfal_or2_x1", "pfal_xor2_x1",
         "pfal_mux2_x1", "ecrl_buf_x1", "n2n2p_buf_x1", "adb_tap", "adb_fill_1", "adb_fill_2", "adb_fill_4",
         "adb_decap_4", "adb_decap_8"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "place_mix"))
    ap.add_argument("--fault", choices=["keep-rows", "move"])
    a = ap.parse_args()
    if not os.access(a.bin, os.X_OK):
        print(f"place_mix.py: no etchphase binary at {a.bin} (run make)", file=sys.stderr)
        return 2
    t0 = time.time()
    os.makedirs(a.out, exist_ok=True)
    cells = os.path.join(a.out, "cells")
    for c in CELLS:
        p = subprocess.run([a.bin, "cell", c, "--out", cells], capture_output=True, text=True)
        if p.returncode != 0:
            print(f"place_mix.py: {c}: etchphase cell failed: {p.stderr.strip()}", file=sys.stderr)
            return 1
    env = dict(os.environ, MIX_VERILOG=os.path.join(ROOT, "flow", "openroad", "place_mix.v"), MIX_TOP="place_mix",
               MIX_LEFS=" ".join(os.path.join(cells, c + ".lef") for c in CELLS),
               MIX_OUT=os.path.join(a.out, "place_mix.def"))
    env["PDK_ROOT"] = pdk.PDK_ROOT
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if a.fault == "keep-rows":
        env["PDN_KEEP_ADB_ROWS"] = "1"
    elif a.fault == "move":
        env["MOVE_INST"] = "u_buf2"
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                        os.path.join(ROOT, "flow", "openroad", "place_mix.tcl")],
                       capture_output=True, text=True, env=env, timeout=600)
    with open(os.path.join(a.out, "openroad.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    lines = [l[len("ETCHPHASE "):] for l in p.stdout.splitlines() if l.startswith("ETCHPHASE ")]
    for l in lines:
        print(l)
    summary = re.search(r"rail check: (\d+) pins, (\d+) wrong", p.stdout)
    placed = re.search(r"placement: (\d+) instances, check_placement (\S+)", p.stdout)
    rows = re.search(r"rows: CoreSite (\d+), AdbSite (\d+)", p.stdout)
    if p.returncode != 0 or not (summary and placed and rows):
        print(f"place_mix.py: openroad exited {p.returncode} before the rail check; see {a.out}/openroad.log",
              file=sys.stderr)
        return 1
    ok = int(rows.group(2)) > 0 and placed.group(2) == "clean" and int(summary.group(1)) > 0 and summary.group(2) == "0"
    print(f"place_mix: {'OK' if ok else 'FAIL'}: {placed.group(1)} instances on {rows.group(1)} CoreSite + "
          f"{rows.group(2)} AdbSite rows, check_placement {placed.group(2)}, {summary.group(1)} rail pins, "
          f"{summary.group(2)} on the wrong net ({time.time() - t0:.1f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
