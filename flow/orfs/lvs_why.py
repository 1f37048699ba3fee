#!/usr/bin/env python3
"""Print why a kit LVS run did not match: the circuits whose comparison failed, with their
unmatched nets, devices, pins and subcircuits (from the run's .lvsdb). Run with $PYTHON_EXE.

  lvs_why.py RUN_DIR [--max 20]
"""
import glob
import sys

import klayout.db as db


def main():
    args = sys.argv[1:]
    if not args:
        print(__doc__, file=sys.stderr)
        return 2
    run = args[0]
    mx = int(args[args.index("--max") + 1]) if "--max" in args else 20
    dbs = glob.glob(f"{run}/*.lvsdb")
    if not dbs:
        print(f"lvs_why.py: no .lvsdb in {run}", file=sys.stderr)
        return 2
    lvs = db.LayoutVsSchematic()
    lvs.read(dbs[0])
    xref = lvs.xref()
    bad = 0
    for cp in xref.each_circuit_pair():
        st = cp.status()
        if st in (db.NetlistCrossReference.Match, db.NetlistCrossReference.Skipped):
            continue
        a, b = cp.first(), cp.second()
        print(f"circuit {a.name if a else '-'} / {b.name if b else '-'}: {st}")
        n = 0
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in it:
                if p.status() == db.NetlistCrossReference.Match:
                    continue
                f, s = p.first(), p.second()
                fn = (f.expanded_name() if hasattr(f, "expanded_name") else f.name) if f else "-"
                sn = (s.expanded_name() if hasattr(s, "expanded_name") else s.name) if s else "-"
                print(f"  {kind}: layout {fn} / schematic {sn}: {p.status()}")
                n += 1
                if n >= mx:
                    break
        bad += 1
    print(f"{bad} circuit(s) not matching")
    return 0


if __name__ == "__main__":
    sys.exit(main())
