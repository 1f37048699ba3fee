#!/usr/bin/env python3
"""The relations reports/adiabatic-extraction.md rests on, checked on measured figures.

    check.py --fidelity F.json [--kit K.json]

F.json from fidelity.py (variants c, d, e at least), K.json from kit_pincap.py.  One line per
broken relation on stderr ("FIDELITY CHECK <relation>: ..."), exit 1; exit 0 when all hold;
exit 2 when a file or a needed figure is missing.

  F1  every device of the Magic extraction carries as, ad, ps and pd (Magic writes the junction
      geometry; the model's pre_layout does not touch junctions)
  F2  R+C (e) and C only (c), both pre_layout=0, within 1 % of each other at every point
      (resistance adds nothing that matters, and no capacitance: flow/extract copies C)
  F3  with no added load, the models' estimate on top of the extraction (d) adds more than 10 %
      to (c): the choice of pre_layout matters, so it has to be the right one (with 50 fF on each
      rail the cell's own gates are a small part of the load, and the gap is smaller)
  F4  every figure moved under 1 % when reltol and the maximum step were halved
  K1  kit cells, Magic C only with pre_layout=0: median |pin capacitance / kit Liberty - 1| < 15 %
  K2  ... and smaller than with pre_layout=1 on the same extraction and than the kit's schematic
      with pre_layout=1 (the setting the kit's own figures agree with is extraction + pre_layout=0)
"""
import argparse
import json
import statistics
import sys


class Bad(Exception):
    pass


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise Bad(f"{path}: {e}") from None


def fidelity_relations(d):
    errs = []
    if d.get("failed"):
        errs += [f"F0 simulation: {f}" for f in d["failed"]]
    for cell, dev in d["devices"].items():
        if dev["devices_with_as_ad_ps_pd"] != dev["devices"]:
            errs.append(f"F1 {cell}: {dev['devices'] - dev['devices_with_as_ad_ps_pd']} of {dev['devices']} extracted "
                        "devices lack as/ad/ps/pd (the junction geometry is not in the extraction)")
    E = {(r["cell"], r["load_ff"], r["variant"]): r for r in d["rows"]}
    points = sorted({(c, l) for c, l, _ in E})
    if not points:
        raise Bad("no figures in the fidelity file")
    for c, l in points:
        for v in ("c", "d", "e"):
            if (c, l, v) not in E:
                raise Bad(f"{c} {l:g} fF: variant {v} missing in the fidelity file")
        ec, ed, ee = (E[(c, l, v)]["energy_fj"] for v in ("c", "d", "e"))
        if abs(ee / ec - 1) >= 0.01:
            errs.append(f"F2 {c} {l:g} fF: R+C {ee:.4f} fJ vs C only {ec:.4f} fJ ({(ee / ec - 1) * 100:+.2f} %, limit 1 %)")
        if l == 0 and ed / ec - 1 <= 0.10:
            errs.append(f"F3 {c} {l:g} fF: pre_layout=1 adds {(ed / ec - 1) * 100:+.1f} % to the extraction (expected > 10 %)")
    for r in d["rows"]:
        if r["convergence_rel"] is not None and r["convergence_rel"] >= 0.01:
            errs.append(f"F4 {r['cell']} {r['load_ff']:g} fF {r['variant']}: halved reltol/step moved the energy "
                        f"{r['convergence_rel'] * 100:.2f} % (limit 1 %)")
    return errs


def kit_relations(k):
    errs = [f"K0 simulation: {f}" for f in k.get("failed", [])]
    rows = k["rows"]
    if not rows:
        raise Bad("no kit cells in the kit file")

    def med(v):
        xs = [abs(r[v + "_ff"] / r["liberty_ff"] - 1) for r in rows if r.get(v + "_ff") is not None]
        if len(xs) != len(rows):
            raise Bad(f"kit variant {v} missing for some cells")
        return statistics.median(xs)
    m0, m1, s1 = med("mag0"), med("mag1"), med("sch1")
    if m0 >= 0.15:
        errs.append(f"K1 Magic C only pre_layout=0: median |error| against the kit Liberty {m0 * 100:.1f} % (limit 15 %)")
    if not (m0 < m1 and m0 < s1):
        errs.append(f"K2 median |error| against the kit Liberty: extraction pre_layout=0 {m0 * 100:.1f} %, "
                    f"extraction pre_layout=1 {m1 * 100:.1f} %, schematic pre_layout=1 {s1 * 100:.1f} %: "
                    "pre_layout=0 on the extraction is not the closest")
    return errs, (m0, m1, s1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--fidelity", required=True)
    ap.add_argument("--kit")
    a = ap.parse_args()
    errs = fidelity_relations(load(a.fidelity))
    summary = ""
    if a.kit:
        e, (m0, m1, s1) = kit_relations(load(a.kit))
        errs += e
        summary = f"; kit median |error| mag0 {m0 * 100:.1f} %, mag1 {m1 * 100:.1f} %, sch1 {s1 * 100:.1f} %"
    for e in errs:
        print(f"FIDELITY CHECK {e}", file=sys.stderr)
    print(f"{'FAIL' if errs else 'ok'}: {len(errs)} relation(s) broken{summary}")
    return 1 if errs else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Bad as e:
        print(f"check.py: {e}", file=sys.stderr)
        sys.exit(2)
    except KeyError as e:
        print(f"check.py: a figure file lacks the field {e}", file=sys.stderr)
        sys.exit(2)
