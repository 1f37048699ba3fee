# Planted for tests/checks/benches.py: numpy's generator without a seed, and its shared legacy one.
# expect: rng-seed-not-fixed, rng-unseeded
import numpy as np


def pattern(n):
    return np.random.default_rng().integers(0, 2, n), np.random.rand(n)
