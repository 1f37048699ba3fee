"""The kit's ngspice start-up file (.spiceinit) for a deck folder, with one OpenMP thread per
ngspice process.

ngspice starts two OpenMP threads when nothing sets `num_threads`. On a shared machine that runs
many ngspice processes at once, the two threads of each wait for each other at every device-load
barrier while the scheduler runs the other processes: measured on 2026-12-16 (8 cores, load ~70),
one 10 MHz point of ecrl_inv_x1 took 3.2 s of CPU single-threaded and more than 140 s with two
threads, with the same waveform. Every bench that copies the kit's .spiceinit uses this instead.

    import spiceinit; spiceinit.write(folder)        # folder/.spiceinit
"""
import os

import pdk  # beside this file: the kit's location

KIT_SPICEINIT = pdk.path("libs.tech", "ngspice", ".spiceinit")


def write(folder, threads=1, extra=""):
    """folder/.spiceinit: `set num_threads=<threads>`, `extra` lines, then the kit's own file."""
    with open(KIT_SPICEINIT) as f:
        kit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set num_threads={threads}\n{extra}{kit}")
    return os.path.join(folder, ".spiceinit")
