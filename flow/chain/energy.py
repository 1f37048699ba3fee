#!/usr/bin/env python3
"""The extracted per-stage load of the chain, for flow/chain/system.py --extra-stages: from the
load steps (four ideal trapezoidal clocks, flow/chain/system.py step 1) of two extracted chains of
N1 < N2 stages, what one more stage adds to each phase line: Ce_s (charge on the rising ramp over
VDD) and the energy per cycle the four lines take, as a resistor per line.

  energy.py --a build/chain8/system/system.json --b build/chain32/system/system.json --out FILE

Stage k sits on phase k mod 4, so N2 - N1 more stages put (N2 - N1) / 4 on each line:
  Ce_s[k] = (Ce2[k] - Ce1[k]) / ((N2 - N1) / 4)
  E_s     = (E2 - E1) / (N2 - N1)            (the four lines' energy per cycle, per stage)
  Re_s[k] = Vrms^2 / (E_s f)                  (one stage's energy per cycle in a resistor on its line;
                                              Vrms^2 of the 0..VDD trapezoid with quarter ramps)
Exit 2 on a missing or malformed input.
"""
import argparse
import json
import math
import os
import sys


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--a", required=True)
    ap.add_argument("--b", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        r1, r2 = (json.load(open(p)) for p in (a.a, a.b))
        n1, n2 = r1["extracted_stages"], r2["extracted_stages"]
        l1, l2 = r1["load"], r2["load"]
    except (OSError, ValueError, KeyError) as e:
        print(f"energy.py: {a.a} / {a.b}: not a system.json with a load step ({e})", file=sys.stderr)
        return 2
    if n2 <= n1 or r1["extra_stages"] or r2["extra_stages"] or l1["f_mhz"] != l2["f_mhz"] or r1["corner"] != r2["corner"]:
        print(f"energy.py: {a.a} / {a.b}: need two fully extracted chains, N1 < N2, same corner and load frequency",
              file=sys.stderr)
        return 2
    vdd = {"typ": 1.2, "slow": 1.08, "fast": 1.32}[r1["corner"]]
    f = l1["f_mhz"] * 1e6
    per = (n2 - n1) / 4
    ce = [(c2 - c1) * 1e-15 / per for c1, c2 in zip(l1["Ce_fF"], l2["Ce_fF"])]
    e_s = (sum(l2["E_phase_fJ"]) - sum(l1["E_phase_fJ"])) * 1e-15 / (n2 - n1)
    if e_s <= 0 or min(ce) <= 0:
        print(f"energy.py: the longer chain takes no more than the shorter ({e_s * 1e15:.3f} fJ per stage)", file=sys.stderr)
        return 2
    vrms2 = 5 / 12 * vdd ** 2
    re_s = vrms2 / (e_s * f)
    out = {"from": [a.a, a.b], "stages": [n1, n2], "corner": r1["corner"], "f_mhz": l1["f_mhz"],
           "Ce_s_F": ce, "E_s_fJ": e_s * 1e15, "Re_s_ohm": [re_s] * 4}
    # Eq. (2) (full form, the driver's r_ds from the longer chain's run) for longer chains with this
    # per-stage load: the inductance for the load step's frequency, before any of them is simulated.
    rds = r2.get("eq2", {}).get("rds_ohm")
    if rds:
        w2 = (2 * math.pi * f) ** 2
        out["L_H"] = {}
        for n in (128, 512):
            c_n = sum(l2["Ce_fF"]) / 4 * 1e-15 + (n - n2) / 4 * sum(ce) / 4
            e_n = sum(l2["E_phase_fJ"]) * 1e-15 + (n - n2) * e_s
            re_n = vrms2 / (e_n / 4 * f)
            out["L_H"][str(n)] = (rds + re_n) / (re_n * c_n * w2)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fo:
        json.dump(out, fo, indent=1)
    print(f"per-stage load from {n1} and {n2} stages: Ce_s {', '.join(f'{x * 1e15:.2f}' for x in ce)} fF (PC0..PC3), "
          f"{e_s * 1e15:.3f} fJ per cycle = {re_s / 1e6:.1f} Mohm on its line; Eq. (2) L for "
          f"{', '.join(f'{k} stages {v * 1e3:.4g} mH' for k, v in out.get('L_H', {}).items())} -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
