#!/usr/bin/env python3
# Planted for tests/checks/benches.py: a bench that writes its .spiceinit through flow/spiceinit.py
# but asks for two threads, one past the limit. Runs for real: spiceinit_threads_2.py FOLDER.
# expect: spiceinit-threads
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spiceinit  # noqa: E402

DECK = "* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"


def main(d):
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d, threads=2)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(DECK)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=dict(os.environ, PDK="ihp-sg13g2"),
                       capture_output=True, text=True)
    print(p.stdout[-200:])
    return p.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
