# Planted for tests/checks/benches.py: the .spiceinit is right, but the run's environment asks
# OpenMP for two threads.
# expect: omp-threads
import os
import subprocess
import sys

sys.path.insert(0, "flow")
import spiceinit  # noqa: E402


def run(d):
    spiceinit.write(d)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="2")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env)
