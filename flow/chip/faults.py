#!/usr/bin/env python3
"""The test chip's planted faults (make chip-faults), on the blocks of a finished chip build.

  faults.py --dir build/chip [--bin target/release/etchphase] [--only swap|noseal] [--kit-drc]

  swap    two pads swapped in the layout (sg13g2_IOPad_lx0 and sg13g2_IOPad_pc0 trade places, each
          keeping its bond pad label; the wires stay): the kit's LVS must not match and the pad
          check must fail. Built with --no-fill (neither check looks at the filler).
  noseal  the seal ring left out: the seal check must fail. With --kit-drc the kit's DRC (with
          density, after the filler) runs on it too and its count is reported: the kit's seal-ring
          rules only check a seal ring that is there (docs/chip.md).
Writes DIR_faults/<fault>/ and DIR_faults/faults.json; exit 0 when every fault was caught.
"""
import argparse
import json
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SIGNOFF = os.path.join(HERE, "signoff.py")


def sh(cmd):
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--only", choices=["swap", "noseal"])
    ap.add_argument("--kit-drc", action="store_true")
    ap.add_argument("--table", default=os.path.join(ROOT, "docs", "chip.md"))
    a = ap.parse_args()
    d = os.path.abspath(a.dir)
    for sub in ("chain", "ref"):
        if not os.path.isdir(os.path.join(d, sub)):
            print(f"faults.py: {d} has no {sub}/ (build the chip first)", file=sys.stderr)
            return 2
    py = os.environ.get("PYTHON_EXE", sys.executable)
    res, caught = {}, True
    for fault in ("swap", "noseal"):
        if a.only and a.only != fault:
            continue
        out = os.path.join(d + "_faults", fault)
        t = time.time()
        nofill = fault == "swap" or not a.kit_drc
        cmd = [sys.executable, os.path.join(HERE, "chip.py"), "build", "--pads", "--seal", "--fault", fault,
               "--reuse-blocks", d, "--out", out, "--bin", a.bin] + (["--no-fill"] if nofill else [])
        rc, txt = sh(cmd)
        g = ["--gds", "chip_nofill.gds"] if nofill else []
        r = {"build_rc": rc, "build_s": round(time.time() - t, 1)}
        if rc != 0:
            print(f"faults.py: {fault}: the build failed ({rc}): {txt[-300:]}", file=sys.stderr)
            return 1
        if fault == "swap":
            rc1, t1 = sh([py, SIGNOFF, "lvs", "--dir", out] + g)
            rc2, t2 = sh([py, SIGNOFF, "pads", "--dir", out, "--table", a.table] + g)
            r.update(lvs=t1, pads=t2, lvs_caught=rc1 == 1 and "mismatch" in t1, pads_caught=rc2 == 1)
            ok = r["lvs_caught"] and r["pads_caught"]
        else:
            rc1, t1 = sh([py, SIGNOFF, "seal", "--dir", out] + g)
            r.update(seal=t1, seal_caught=rc1 == 1)
            ok = r["seal_caught"]
            if a.kit_drc:
                rc2, t2 = sh([py, SIGNOFF, "drc", "--dir", out, "--mp", "4"])
                r.update(kit_drc=t2, kit_drc_rc=rc2)
        r["caught"] = ok
        r["s"] = round(time.time() - t, 1)
        res[fault] = r
        caught &= ok
        print(f"[{fault}] {'caught' if ok else 'NOT CAUGHT'}: " + "; ".join(str(v) for k, v in r.items()
                                                                          if k in ("lvs", "pads", "seal", "kit_drc")) +
              f" ({r['s']} s)", flush=True)
    os.makedirs(d + "_faults", exist_ok=True)
    with open(os.path.join(d + "_faults", "faults.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
