# Planted for tests/checks/benches.py: generators seeded from the clock and the process id, and one
# with no seed at all.
# expect: rng-seed-not-fixed
import os
import random
import time


def pattern(n):
    a = random.Random(time.time())
    b = random.Random(os.getpid())
    c = random.Random()
    return [a.randint(0, 1) ^ b.randint(0, 1) ^ c.randint(0, 1) for _ in range(n)]
