#!/usr/bin/env python3
"""Characterise the CMOS interface cells in ngspice -> one JSON of tables.

  char.py [--corners typ,slow,fast] [--cells ...] [--jobs N] [--extract DIR]
          [--work build/liberty/char] [--out build/liberty/tables.json]

Netlists: Magic's C-only extraction of each cell, internal nets renamed to the CDL's names,
pre_layout=0. Without --extract the cells are drawn and extracted anew into <work>/cells and
<work>/extract (never reused); --extract DIR names a folder made by the same run (every cell's
netlist must be there). The tasks are in cells.py; they run in lock-step rounds, each round's points spread
over --jobs threads, each point in a persistent ngspice (pipe mode, `set num_threads=1`) of its
cell and corner.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import cells as CE  # noqa: E402


def ngspice_version():
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in p.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    return "ngspice (unknown version)"


def extraction_head(cells, extract_dir):
    """The extractor line of the netlists in extract_dir; every cell's netlist must be there
    (missing data is an error: nothing is extracted or reused in its place)."""
    for c in cells:
        if not os.path.isfile(os.path.join(extract_dir, c + ".spice")):
            C._fail(f"char.py: {os.path.join(extract_dir, c + '.spice')} missing")
    return open(os.path.join(extract_dir, cells[0] + ".spice")).readline().strip("* \n")


def kit_ports(cell):
    """Ports of a kit cell from the kit's netlist (KIT_SPICE)."""
    with open(C.KIT_SPICE) as f:
        for line in f:
            w = line.split()
            if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
                return w[2:]
    C._fail(f"char.py: {cell} not in {C.KIT_SPICE}")


def lockstep(runner, active, log, what):
    """Run generator tasks [(gen, sink)] in lock-step rounds -> number of rounds."""
    pending = []
    for g, sink in active:
        try:
            pending.append((g, sink, next(g)))
        except StopIteration as e:
            sink(e.value)
    rnd = 0
    while pending:
        rnd += 1
        pts = [p for _, _, ps in pending for p in ps]
        t = time.time()
        res = runner.run(pts)
        nxt = []
        for g, sink, ps in pending:
            sub = {p["id"]: res[p["id"]] for p in ps}
            try:
                nxt.append((g, sink, g.send(sub)))
            except StopIteration as e:
                sink(e.value)
        log(f"{what} round {rnd}: {len(pts)} points, {len(pending)} tasks, {time.time() - t:.1f} s")
        pending = nxt
    return rnd


def run_all(cells, corners, jobs, work, extract_dir, log=print, celldef=None, tasks=None):
    """celldef[cell]["cal_slews"] = {pin: [slews]} limits a pin's driver calibration (default: every
    slew any bench uses, cells.cal_slews())."""
    """Characterise cells at corners. Project cells: extract_dir holds their Magic netlists. Kit
    cells (celldef/tasks given, e.g. kitcells.py): the kit's own netlists (extract_dir None)."""
    t0 = time.time()
    celldef = celldef or CE.CELLDEF
    tasks = tasks or CE.TASKS
    extractor = extraction_head(cells, extract_dir) if extract_dir else "kit netlist sg13g2_stdcell.spice (schematic)"
    info = {}
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    for cell in cells:
        if extract_dir:
            path, ports = C.sim_netlist(cell, extract_dir, work)
            path = os.path.abspath(path)
        else:
            path, ports = None, kit_ports(cell)
        d = celldef[cell]
        info[cell] = dict(ports=ports, netlist=path, **{k: d[k] for k in ("inputs", "outputs", "nodesets")})
    runner = C.Runner(work, info, jobs)
    ctxs = {}
    active = []
    for corner in corners:
        for cell in cells:
            ctx = ctxs[(corner, cell)] = CE.Ctx(cell, corner, celldef[cell])
            for pin in celldef[cell]["inputs"]:
                for s in celldef[cell].get("cal_slews", {}).get(pin, CE.cal_slews()):
                    active.append((CE.cal_task(ctx, pin, s),
                                   (lambda v, ctx=ctx: ctx.cal.__setitem__((v[0], CE.skey(v[1])), v[2]))))
    crounds = lockstep(runner, active, log, "driver calibration")
    active = []
    results = {}
    for corner in corners:
        for cell in cells:
            ctx = ctxs[(corner, cell)]
            out = results.setdefault(corner, {}).setdefault(cell, [])
            for t in tasks[cell](ctx):
                if isinstance(t, dict):          # a constraint table: one generator per row
                    rec = {k: v for k, v in t.items() if k != "rows"}
                    rec["values"] = [None] * len(t["rows"])
                    out.append(rec)
                    for i, g in enumerate(t["rows"]):
                        active.append((g, (lambda v, rec=rec, i=i: rec["values"].__setitem__(i, v))))
                else:
                    active.append((t, (lambda v, out=out: out.append(v))))
    rnd = lockstep(runner, active, log, "characterisation")
    runner.close()
    for corner in results:
        for cell in results[corner]:
            CE.subtract_passive(results[corner][cell])
    wall = time.time() - t0
    drivers = {corner: {cell: {f"{p} {s}": {d: round(r[d]["cx"] * 1e12, 6) for d in r} for (p, s), r in sorted(ctx.cal.items())}
                        for (cr, cell), ctx in ctxs.items() if cr == corner} for corner in corners}
    meta = {"ngspice": ngspice_version(), "extractor": extractor, "corners": {c: C.CORNERS[c] for c in corners},
            "points": runner.points, "sessions": runner.sessions, "rounds": rnd, "cal_rounds": crounds, "jobs": jobs,
            "wall_s": round(wall, 1), "cpu_s": round(runner.cpu, 1), "drivers": drivers,
            "cpu_by_tag": {k: [v[0], round(v[1], 1)] for k, v in sorted(runner.stats.items())}}
    return {"meta": meta, "results": results}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--cells", default=",".join(C.CELLS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--extract", help="extraction folder made by the same run (default: draw and extract anew)")
    ap.add_argument("--work", default=os.path.join(C.ROOT, "build/liberty/char"))
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build/liberty/tables.json"))
    a = ap.parse_args()
    if a.extract:
        extract = a.extract           # run_all: every cell's netlist must be there
    else:
        _, extract = C.fresh_cells(os.path.join(a.work, "cells"), os.path.join(a.work, "extract"))
    data = run_all(a.cells.split(","), a.corners.split(","), a.jobs, os.path.join(a.work, "sim"), extract,
                   log=lambda m: print(m, flush=True))
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    with open(a.out, "w") as f:
        json.dump(data, f, indent=1)
    m = data["meta"]
    print(f"characterised {a.cells} at {a.corners}: {m['points']} points in {m['sessions']} ngspice sessions, "
          f"{m['rounds']} rounds, {m['wall_s']} s wall ({m['cpu_s']} s ngspice CPU, {a.jobs} jobs) -> {a.out}")


if __name__ == "__main__":
    main()
