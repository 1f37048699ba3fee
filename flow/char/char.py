#!/usr/bin/env python3
"""Characterise the adiabatic cells in ngspice with the kit's models: the corners in parallel, each
corner's decks dealt out to --jobs ngspice sessions side by side (default: the cores shared out
among the corners; one OpenMP thread per session).

  char.py --corner typ,slow [--cells a,b] [--freqs 1,3,10] [--netlist extracted|cdl] [--jobs N]
          [--out build/char] [--table lib/char] [--functional] [--tolerances conv|half|default]

Writes per corner: OUT/<corner>/ (decks, the session's control file and log, waveforms) and
OUT/<corner>.json; with --table, the committed tables TABLE/<corner>.csv. --functional runs the
functional check only, at the highest frequency: the outputs ngspice gives, sampled in the middle
of every cycle's hold phase, against the Verilog model (--verilog, default
lib/verilog/etchphase_adiabatic.v) run in Icarus on the same input streams and four phases
(flow/verilog/stream_check.py; delays -Ttyp at typ, -Tmax at slow, the model's min:typ:max being
typ:typ:slow), cycle by cycle; any difference, or an output pair that is not valid dual rail, fails.
Exit 1 when a functional check fails, 2 on bad input.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import measure  # noqa: E402
import runctl  # noqa: E402  (command line, output-folder lock, staging, signals)
sys.path.insert(0, os.path.join(bench.ROOT, "flow", "verilog"))
import stream_check  # noqa: E402  (the Verilog model's side of the functional check)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
import pdk  # noqa: E402  (the kit's location, its check, the kit tools' environment)

ROOT = bench.ROOT
# Every logic cell is one with a function in cdl/functions.json (the one truth table), in its order.
try:
    LOGIC = list(bench.cellfunc.load(bench.ROOT))
except bench.cellfunc.FunctionError as e:
    sys.exit(f"char.py: {e}")
CSV_COLS = ["cell", "corner", "freq_mhz", "load_ff", "energy_fj", "swing_high_min_v", "swing_low_max_v",
            "delay_eh_ns", "lag_mv", "extractor"]


def load_netlists(cells, kind, extract_dir):
    """Subcircuit text per cell: the hand-written CDL (pre-layout) or the extracted netlist."""
    need = set(cells) | {bench.FAMILY_BUF[bench.family(c)] for c in cells}
    out, extractor = {}, {}
    for c in sorted(need):
        if kind == "cdl":
            with open(os.path.join(ROOT, "cdl", c + ".cdl")) as f:
                out[c] = bench.cdl_to_ngspice(f.read())
            extractor[c] = "schematic (hand-written CDL, no parasitics)"
        else:
            path = os.path.join(extract_dir, c + ".spice")
            if not os.path.isfile(path):
                raise FileNotFoundError(f"{c}: no extracted netlist {path} (run make extract, or --netlist cdl)")
            with open(path) as f:
                text = f.read()
            out[c] = bench.post_layout(text)
            # First line, written by flow/extract: "* extractor: Magic 8.3.629, magicrc ..., options: ... (C only, no R)"
            first = text.splitlines()[0] if text else ""
            tool = first.replace("* extractor:", "").split(",")[0].strip() or "unknown extractor"
            kind = "R+C" if ".rc." in os.path.basename(path) else "C only"
            extractor[c] = f"{tool} ext2spice cthresh 0 {kind}; models pre_layout=0"
    return out, extractor


def check_netlists(cells, netlists, kind, extract_dir):
    """Every netlist the run needs has its .SUBCKT with the ports the bench connects (a truncated or
    foreign file is bad input naming the file, before any session starts)."""
    need = sorted(set(cells) | {bench.FAMILY_BUF[bench.family(c)] for c in cells})
    src = {c: os.path.join(ROOT, "cdl", c + ".cdl") if kind == "cdl" else os.path.join(extract_dir, c + ".spice")
           for c in need}
    hint = "" if kind == "cdl" else " (a corrupt extraction? delete it and run etchphase char again, or make extract)"
    for c in need:
        try:
            bench.cdl_ports(netlists[c], c)
        except KeyError:
            raise runctl.Bad(f"{src[c]}: no .SUBCKT {c} in it{hint}") from None
    for c in cells:
        try:
            bench.adiabatic_deck(c, netlists, "typ", 10, os.devnull)
        except (KeyError, ValueError, IndexError) as e:
            raise runctl.Bad(f"{src[c]}: the ports of {c} do not fit the bench (missing {e}){hint}") from None


def model_compare(corner, infos, results, d, model):
    """The functional check of one corner: per run, the outputs ngspice gave (sampled at 7T/8 of
    every cycle, the middle of the DUT's hold) against the Verilog model's on the same streams, cycle
    by cycle. Sets each result's errors (and its two streams, for the record)."""
    runs = [{"key": i["stem"], "cell": i["cell"], "buf": bench.FAMILY_BUF[bench.family(i["cell"])],
             "inputs": i["inputs"], "bits": i["bits"]} for i in infos]
    periods = {i["T"] for i in infos}
    if len(periods) != 1:
        raise RuntimeError(f"{corner}: the functional check runs one frequency, got {len(periods)}")
    delays = {"slow": "max"}.get(corner, "typ")   # the model has typ and slow (max) delays only
    got = stream_check.model_outputs(model, runs, periods.pop() * 1e9, delays, os.path.join(d, "model"))
    for info, r in zip(infos, results):
        T, vdd = info["T"], info["vdd"]
        t, (_, y, yn, _) = measure.read_wrdata(os.path.join(d, info["stem"] + ".txt"), 4)
        spice, errors = [], []
        for c, bits in enumerate(info["bits"]):
            vy, vyn = (measure.interp(t, v, c * T + 7 * T / 8) for v in (y, yn))
            spice.append(f"{int(vy > vdd / 2)}{int(vyn > vdd / 2)}")
            m = got[info["stem"]][c]
            if spice[c] != m or spice[c] not in ("10", "01"):
                errors.append(f"cycle {c}: inputs {dict(zip(info['inputs'], bits))}: ngspice Y,Y_N = {spice[c]} "
                              f"({vy:.2f} V, {vyn:.2f} V), Verilog model {os.path.basename(model)} Y,Y_N = {m}")
        r["errors"] = errors
        r["streams"] = {"ngspice": " ".join(spice), "verilog": " ".join(got[info["stem"]])}


def run_corner(corner, cells, freqs, netlists, out, progress, functional=False, model=None, tol="conv", jobs=1):
    """Every deck of the corner, in `jobs` ngspice sessions side by side (session.sp, session-2.sp,
    ...; the decks dealt out in turn, each session one process with one thread)."""
    d = os.path.join(out, corner)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    spiceinit.write(d)
    infos = []
    # Every frequency with the standard load, and the highest with the heavy load (drive).
    points = [(f, 0) for f in freqs] + ([] if functional else [(max(freqs), bench.HEAVY_LOAD_FF)])
    for c in cells:
        for f, load in points:
            stem = f"{c}_{f}MHz" + (f"_{load}fF" if load else "")
            deck, info = bench.adiabatic_deck(c, netlists, corner, f, os.path.join(d, stem + ".txt"), load_ff=load,
                                              tol=tol)
            with open(os.path.join(d, stem + ".cir"), "w") as fh:
                fh.write(deck)
            info["stem"] = stem
            infos.append(info)
    n = max(1, min(jobs, len(infos)))
    sessions = []
    for k in range(n):
        name = "session" + (f"-{k + 1}" if k else "")
        ctl = ["* etchphase characterisation session: decks of this corner in one ngspice run", ".control",
               "set noaskquit"]
        for info in infos[k::n]:
            ctl += bench.control_lines(info["stem"] + ".cir", info["stem"] + ".txt")
            ctl.append(f"echo ETCHPHASE-DONE {info['stem']}")
        ctl += ["quit", ".endc", ".end"]
        with open(os.path.join(d, name + ".sp"), "w") as fh:
            fh.write("\n".join(ctl) + "\n")
        sessions.append((name, len(infos[k::n])))
    env = pdk.env()
    t0 = time.time()
    count = [0]
    lock = threading.Lock()

    def session(name, want):
        with open(os.path.join(d, name + ".log"), "w") as log:
            p = runctl.track(subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, env=env, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True))
            done = 0
            for line in p.stdout:
                log.write(line)
                if line.startswith("ETCHPHASE-DONE"):
                    done += 1
                    with lock:
                        count[0] += 1
                        progress(f"[{corner}] {line.split()[1]} ({count[0]}/{len(infos)}, {time.time() - t0:.0f} s)")
            rc = p.wait()
            runctl.untrack(p)
        return None if rc == 0 and done == want else f"{corner}: ngspice exited {rc} after {done}/{want} runs; see {d}/{name}.log"

    threads = []
    fails = [None] * n
    for k, (name, want) in enumerate(sessions):
        t = threading.Thread(target=lambda k=k, name=name, want=want: fails.__setitem__(k, session(name, want)))
        t.start()
        threads.append(t)
    for t in threads:
        t.join()
    bad = [f for f in fails if f]
    if bad:
        raise RuntimeError(bad[0])
    results = []
    for info in infos:
        r = measure.analyse(os.path.join(d, info["stem"] + ".txt"), info)
        r.update({"cell": info["cell"], "corner": corner, "freq_mhz": info["f_mhz"], "load_ff": info["load_ff"]})
        results.append(r)
    if functional:
        model_compare(corner, infos, results, d, model)
    return results, time.time() - t0


def fmt(v, nd):
    return f"{v:.{nd}f}"


def write_table(table, corner, rows, cells, freqs, extractor):
    """TABLE/<corner>.csv: this run's rows replace the table's rows of the same cells and
    frequencies; every other row of the table is kept (a partial run adds to the table, it does
    not truncate it). Rows in the order of cdl/functions.json, then load, then frequency. The
    table folder is locked while its file is read and replaced, so partial runs into the same
    table (in different --out folders) may run side by side."""
    import fcntl
    os.makedirs(table, exist_ok=True)
    path = os.path.join(table, corner + ".csv")
    fd = os.open(table, os.O_RDONLY)  # the folder itself is the lock: nothing is left in it
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        keep = []
        if os.path.isfile(path):
            with open(path) as f:
                head = f.readline().strip()
                if head != ",".join(CSV_COLS):
                    raise runctl.Bad(f"{path}: not a characterisation table (header {head[:60]!r})")
                for line in f:
                    v = line.rstrip("\n").split(",")
                    if len(v) != len(CSV_COLS) or v[1] != corner:
                        raise runctl.Bad(f"{path}: malformed row {line.strip()[:60]!r}")
                    if v[0] not in LOGIC:
                        continue  # a cell that no longer exists
                    if v[0] in cells and float(v[2]) in [float(x) for x in freqs]:
                        continue  # replaced by this run
                    keep.append((v[0], int(v[3]), float(v[2]), ",".join(v)))
        new = [(r["cell"], int(r["load_ff"]), float(r["freq_mhz"]),
                ",".join([r["cell"], corner, str(r["freq_mhz"]), str(r["load_ff"]), fmt(r["energy_fj"], 3),
                          fmt(r["swing_high_min_v"], 4), fmt(r["swing_low_max_v"], 4),
                          fmt(r["delay_eh_ns"], 3), fmt(r["lag_mv"], 1),
                          extractor[r["cell"]].replace(",", ";")])) for r in rows]
        lines = [",".join(CSV_COLS)] + [t[3] for t in sorted(keep + new, key=lambda t: (LOGIC.index(t[0]), t[1], t[2]))]
        with open(path + ".tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(path + ".tmp", path)
    finally:
        os.close(fd)


def main():
    ap = runctl.Parser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--cells", default=",".join(LOGIC))
    ap.add_argument("--freqs", default=",".join(str(f) for f in bench.FREQS_MHZ))
    ap.add_argument("--netlist", choices=["extracted", "cdl"], default="extracted")
    # Paths are relative to where the run starts (never to this script's tree).
    ap.add_argument("--extract-dir", default=os.path.join("build", "extract"))
    ap.add_argument("--out", default=os.path.join("build", "char"))
    ap.add_argument("--table", help="write the committed tables TABLE/<corner>.csv")
    ap.add_argument("--functional", action="store_true", help="functional check only, at the highest frequency")
    ap.add_argument("--jobs", type=int, default=0,
                    help="ngspice sessions per corner, side by side (default: the cores shared out among the corners)")
    ap.add_argument("--tolerances", choices=list(bench.TOLERANCES), default="conv",
                    help="simulator tolerances and largest step (bench.TOLERANCES): conv for the tables, half for "
                         "the convergence check, default (ngspice's own) to show what that check catches")
    ap.add_argument("--verilog", default=os.path.join(ROOT, "lib", "verilog", "etchphase_adiabatic.v"),
                    help="the Verilog model the functional check compares ngspice with")
    ap.add_argument("--plan", action="store_true",
                    help="check the request, print the cells whose netlists it needs (JSON) and exit (etchphase char)")
    a = ap.parse_args()
    # Relative paths are relative to where the run starts; the sessions run in other folders.
    a.out, a.extract_dir = os.path.abspath(a.out), os.path.abspath(a.extract_dir)
    a.table = a.table and os.path.abspath(a.table)
    # Bad input fails here, in one line, before anything is written.
    corners = runctl.split_list("--corner", a.corner, list(bench.CORNERS))
    cells = runctl.split_list("--cells", a.cells, LOGIC)
    freqs = runctl.parse_freqs(a.freqs)
    runctl.check_folder("--out", a.out)
    if a.table:
        runctl.check_folder("--table", a.table)
        if a.tolerances != "conv":
            raise runctl.Bad(f"--tolerances {a.tolerances} with --table: the tables are made with conv only")
    runctl.check_tools()
    if a.jobs < 0:
        raise runctl.Bad(f"--jobs {a.jobs}: a number of sessions, 0 for automatic")
    jobs = a.jobs or max(1, (os.cpu_count() or 1) // len(corners))
    if a.functional:
        freqs = [max(freqs)]
        if not os.path.isfile(a.verilog):
            print(f"char.py: {a.verilog}: no such Verilog model (the functional check's reference)", file=sys.stderr)
            return 2
    if a.plan:
        runctl.probe_lock(a.out)
        need = sorted(set(cells) | {bench.FAMILY_BUF[bench.family(c)] for c in cells})
        runctl.say(json.dumps({"need": need}))
        return 0
    try:
        netlists, extractor = load_netlists(cells, a.netlist, a.extract_dir)
    except (OSError, KeyError, ValueError) as e:
        raise runctl.Bad(str(e)) from None
    check_netlists(cells, netlists, a.netlist, a.extract_dir)
    # The output folder is ours alone for the run; each corner runs in a staging folder and
    # replaces the previous run's only when it finished.
    out_lock = runctl.Lock(a.out)
    runctl.install_signals()
    stage = runctl.Stage(a.out)
    lock = threading.Lock()

    def progress(msg):
        with lock:
            runctl.say(msg)

    t0 = time.time()
    try:
        results, errors = bench.per_corner(corners, lambda corner: stage.run(corner, lambda sd: run_corner(
            corner, cells, freqs, netlists, sd, progress, a.functional, a.verilog, a.tolerances, jobs)))
    finally:
        stage.close()
    if errors:
        # A failed corner does not cost the finished ones: they are written below.
        runctl.say_err("\n".join(errors))
    failed = 0
    for corner in [c for c in corners if c in results]:
        rows, secs = results[corner]
        runctl.write_json(os.path.join(a.out, corner + ".json"),
                          {"corner": corner, "seconds": round(secs, 1), "netlist": a.netlist, "rows": rows})
        for r in rows:
            if r["errors"]:
                failed += 1
                for e in r["errors"]:
                    print(f"FUNCTIONAL FAIL {r['cell']} {corner} {r['freq_mhz']} MHz: {e}", file=sys.stderr)
        if a.table:
            write_table(a.table, corner, rows, cells, freqs, extractor)
        runctl.say(f"{corner}: {len(rows)} runs in {secs:.0f} s; {sum(1 for r in rows if not r['errors'])} functionally correct")
    runctl.say(f"{len(results)}/{len(corners)} corner(s), {len(cells)} cell(s), {len(freqs)} frequency(ies) in "
               f"{time.time() - t0:.0f} s -> {a.out}" + (f"; failed: {', '.join(c for c in corners if c not in results)}"
                                                        if errors else ""))
    out_lock.release()
    return runctl.exit_code(1 if failed or errors else 0)


if __name__ == "__main__":
    sys.exit(runctl.guard(main))
