#!/usr/bin/env python3
"""Every run reports/chain.md draws on (`make chain-system`), in parallel where they do not depend
on each other:

  all.py [--build build] [--jobs N] [--bin target/release/etchphase] [--lengths 8,32,128,512]
         [--cmos-lengths 32,128] [--keep]

  1. build: flow/chain/run.py for every length (kit DRC and LVS) and the planted fault (chain8,
     stage 2 on the wrong phase), flow/chain/cmos_reg.py build for the kit register lengths; Magic
     extraction of each.
  2. system (flow/chain/system.py, typ, options conv, an 8-period window): chain8 and chain32 with
     their load steps and Eq. (2)'s L for 10 MHz; the planted fault with the test's options (it must
     fail: not counted as an error here).
  3. chain8 and chain32 with the options halved (convergence); chain32 at slow and fast (typ's L:
     the start from the ramp at three corners); the per-stage load from chain8 and chain32
     (energy.py) and Eq. (2)'s L for 128 and 512 stages from it; every longer chain extracted
     (system_L); chain32 + 96 represented stages (against chain128) and chain128 + 384 (512).
  4. the kit register at each PFAL length's measured frequency (conv; at 32 also half).
--keep reuses a run whose result file exists. Exit 1 when a run that must pass fails.
"""
import argparse
import concurrent.futures as cf
import json
import os
import subprocess
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
PY = sys.executable
LOCK = threading.Lock()


def say(m):
    with LOCK:
        print(m, flush=True)


def sh(name, args, log, must=True):
    t = time.time()
    with open(log, "w") as f:
        r = subprocess.run(args, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    last = open(log).read().strip().splitlines()
    say(f"[{name}] exit {r.returncode} ({time.time() - t:.0f} s): {last[-1][:200] if last else ''}")
    if must and r.returncode != 0:
        raise RuntimeError(f"{name} failed (exit {r.returncode}); see {log}")
    return r.returncode


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default="build")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--bin", default="target/release/etchphase")
    ap.add_argument("--lengths", default="8,32,128")
    ap.add_argument("--cmos-lengths", default="32,128")
    ap.add_argument("--keep", action="store_true")
    a = ap.parse_args()
    B = os.path.join(ROOT, a.build) if not os.path.isabs(a.build) else a.build
    lengths = [int(x) for x in a.lengths.split(",")]
    clen = [int(x) for x in a.cmos_lengths.split(",") if x]
    if 8 not in lengths or 32 not in lengths:
        print("all.py: --lengths must hold 8 and 32 (the per-stage load and the convergence runs)", file=sys.stderr)
        return 2
    os.makedirs(os.path.join(B, "logs"), exist_ok=True)
    lg = lambda n: os.path.join(B, "logs", n + ".log")
    have = lambda *p: a.keep and os.path.isfile(os.path.join(B, *p))
    ch = lambda n: os.path.join(B, f"chain{n}")
    ex = cf.ThreadPoolExecutor(a.jobs)
    extract = os.path.join(ROOT, "flow", "extract", "extract.py")
    system = os.path.join(HERE, "system.py")

    def build_chain(n, fault=False):
        d = ch(n) + ("_fault" if fault else "")
        if not have(os.path.basename(d), "extract", f"chain{n}.spice"):
            sh(f"chain{n}{'_fault' if fault else ''}", [PY, os.path.join(HERE, "run.py"), "--stages", str(n), "--out", d,
                                                         "--bin", a.bin, "--threads", "2"] +
               (["--fault-stage", "2", "--no-signoff"] if fault else []), lg(os.path.basename(d)))
            sh(f"extract {os.path.basename(d)}", [PY, extract, "--gds-dir", d, "--cells", f"chain{n}", "--out",
                                                  os.path.join(d, "extract")], lg(os.path.basename(d) + "_extract"))
        return d

    def build_cmos(n):
        d = os.path.join(B, f"cmos_reg{n}")
        if not have(f"cmos_reg{n}", "summary.json"):
            sh(f"cmos_reg{n}", [PY, os.path.join(HERE, "cmos_reg.py"), "build", "--stages", str(n), "--out", d,
                                "--threads", "2"], lg(f"cmos_reg{n}"))
        return d

    def sysrun(n, sub, *extra, must=True, chain=None):
        d = chain or ch(n)
        name = f"{os.path.basename(d)}_{sub}"
        if not have(os.path.basename(d), sub, "system.json"):
            sh(name, [PY, system, "--chain", d, "--out", os.path.join(d, sub), *extra], lg(name), must)
        return json.load(open(os.path.join(d, sub, "system.json")))

    def cmos_sim(n, f, opts):
        d = os.path.join(B, f"cmos_reg{n}")
        if not have(f"cmos_reg{n}", f"sim_{opts}", "cmos.json"):
            sh(f"cmos_reg{n}_{opts}", [PY, os.path.join(HERE, "cmos_reg.py"), "sim", "--dir", d, "--f-mhz", f"{f:.4f}",
                                       "--bits", "16", "--opts", opts, "--out", os.path.join(d, f"sim_{opts}")],
               lg(f"cmos_reg{n}_{opts}"))

    t0 = time.time()
    fut = {n: ex.submit(build_chain, n) for n in lengths}
    ffault = ex.submit(build_chain, 8, True)
    fcm = {n: ex.submit(build_cmos, n) for n in clen}
    win = ["--bits", "8", "--start-us", "1.0"]
    # 2. the systems of 8 and 32 stages with their load step and Eq. (2)'s L; the planted fault
    fsys = {n: ex.submit(lambda n=n: (fut[n].result(), sysrun(n, "system", *win))[1]) for n in (8, 32)}
    ffs = ex.submit(lambda: (ffault.result(), sysrun(8, "system", "--L", "1.1712e-3", "--bits", "12", "--opts", "default",
                                                     must=False, chain=ch(8) + "_fault"))[1])
    L_of = lambda n: str(fsys[n].result()["L_H"])
    # 3. convergence (8 and 32), corners (32), the per-stage load and Eq. (2) for the longer chains
    jobs = []
    for n in (8, 32):
        jobs.append(ex.submit(lambda n=n: sysrun(n, "system_half", *win, "--opts", "half", "--L", L_of(n))))
    for c in ("slow", "fast"):
        jobs.append(ex.submit(lambda c=c: sysrun(32, f"system_{c}", "--bits", "6", "--start-us", "1.6",
                                                 "--corner", c, "--L", L_of(32))))
    stl = os.path.join(B, "chain_stage_load.json")

    def stage_load():
        fsys[8].result(), fsys[32].result()
        sh("stage load", [PY, os.path.join(HERE, "energy.py"), "--a", os.path.join(ch(8), "system", "system.json"),
                          "--b", os.path.join(ch(32), "system", "system.json"), "--out", stl], lg("stage_load"))
        return json.load(open(stl))["L_H"]
    fst = ex.submit(stage_load)
    for n in lengths:
        if n > 32:
            fsys[n] = ex.submit(lambda n=n: (fut[n].result(), sysrun(n, "system_L", *win, "--L", str(fst.result()[str(n)])))[1])
    jobs.append(ex.submit(lambda: sysrun(32, "system_rep128", *win, "--extra-stages", "96", "--stage-load", stl,
                                         "--L", str(fst.result()["128"]))))
    if 128 in lengths:
        jobs.append(ex.submit(lambda: (fut[128].result(), sysrun(128, "system_rep512", *win, "--extra-stages", "384",
                                                                 "--stage-load", stl, "--L", str(fst.result()["512"])))[1]))
    # 4. the kit register at the PFAL frequencies
    for n in clen:
        if n not in fsys:
            continue
        for o in ["conv"] + (["half"] if n == 32 else []):
            jobs.append(ex.submit(lambda n=n, o=o: (fcm[n].result(), cmos_sim(n, fsys[n].result()["system"]["f_MHz"], o))))
    bad = []
    for j in [ffs, *fsys.values(), fst, *jobs]:
        try:
            j.result()
        except Exception as e:  # noqa: BLE001 (reported, and the exit code says it)
            bad.append(str(e))
            say(f"FAILED: {e}")
    say(f"all.py: {len(bad)} failed run(s), {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
