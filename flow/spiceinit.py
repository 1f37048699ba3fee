"""The kit's ngspice start-up file (.spiceinit) for a deck folder, with one OpenMP thread per
ngspice process.

ngspice starts two OpenMP threads when nothing sets `num_threads`. On a shared machine that runs
many ngspice processes at once, the two threads of each wait for each other at every device-load
barrier while the scheduler runs the other processes: measured on 2026-12-16 (8 cores, load ~70),
one 10 MHz point of ecrl_inv_x1 took 3.2 s of CPU single-threaded and more than 140 s with two
threads, with the same waveform. Every bench writes its .spiceinit through write(), with the
default one thread: tests/checks/benches.py scans flow/ and tests/ for any other writer, for a
thread count above one and for an ngspice started where no write() prepared the folder.

    import spiceinit; spiceinit.write(folder)        # folder/.spiceinit
    spiceinit.probe(folder)                          # "1": num_threads as ngspice reads it there
"""
import os
import re
import subprocess

import pdk  # beside this file: the kit's location

KIT_SPICEINIT = pdk.path("libs.tech", "ngspice", ".spiceinit")


def write(folder, threads=1, extra=""):
    """folder/.spiceinit: `set num_threads=<threads>`, `extra` lines, then the kit's own file."""
    with open(KIT_SPICEINIT) as f:
        kit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set num_threads={threads}\n{extra}{kit}")
    return os.path.join(folder, ".spiceinit")


def probe(folder):
    """num_threads as ngspice itself has it after reading folder's start-up files: a deck that
    only echoes it, given on stdin (nothing is written to the folder). -> the value as text, ""
    when nothing set it (ngspice then starts two threads)."""
    deck = "* spiceinit probe\n.control\necho SPICEINIT-NUM-THREADS=$num_threads\nquit\n.endc\n.end\n"
    p = subprocess.run(["ngspice", "-b"], input=deck, cwd=folder, env=pdk.env(), capture_output=True, text=True,
                       timeout=300)  # a hang guard only
    m = re.search(r"^SPICEINIT-NUM-THREADS=(.*)$", p.stdout, re.M)
    if p.returncode != 0 or not m:
        raise RuntimeError(f"ngspice probe in {folder}: exit {p.returncode}: {(p.stdout + p.stderr)[-400:]}")
    return m.group(1).strip()
