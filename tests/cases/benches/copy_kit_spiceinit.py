#!/usr/bin/env python3
# Planted for tests/checks/benches.py: a bench that copies the kit's .spiceinit beside its deck
# itself instead of through flow/spiceinit.py: no `set num_threads=1`, so ngspice starts two
# OpenMP threads. Runs for real (one resistor divider): copy_kit_spiceinit.py FOLDER.
# expect: spiceinit-write, ngspice-start
import os
import shutil
import subprocess
import sys

KIT_INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
DECK = "* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"


def main(d):
    os.makedirs(d, exist_ok=True)
    shutil.copy(KIT_INIT, d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(DECK)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=dict(os.environ, PDK="ihp-sg13g2"),
                       capture_output=True, text=True)
    print(p.stdout[-200:])
    return p.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
