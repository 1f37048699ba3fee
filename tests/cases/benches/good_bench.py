# The control for tests/checks/benches.py: a bench as it must be (the .spiceinit through
# flow/spiceinit.py with one thread, one OpenMP thread, fixed seeds): the scan finds nothing here.
# expect:
import os
import random
import subprocess
import sys

import numpy as np

sys.path.insert(0, "flow")
import spiceinit  # noqa: E402

SEED = 20


def run(d, bits, seed=7):
    spiceinit.write(d)
    spiceinit.write(d, threads=1)
    pattern = random.Random(seed).choices([0, 1], k=bits)
    noise = np.random.default_rng(SEED).integers(0, 2, bits)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return pattern, noise, subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env)
