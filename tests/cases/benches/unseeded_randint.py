# Planted for tests/checks/benches.py: a pseudo-random input pattern from the random module's shared
# generator, never seeded: a different pattern on every run.
# expect: rng-unseeded
import random


def pattern(n):
    return [random.randint(0, 1) for _ in range(n)]
