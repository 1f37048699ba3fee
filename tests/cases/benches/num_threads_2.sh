#!/bin/sh
# Planted for tests/checks/benches.py: a shell bench writing its own .spiceinit with two threads
# and running ngspice on it (a shell script cannot use flow/spiceinit.py).
# expect: spiceinit-write, num-threads, ngspice-start
{ echo "set num_threads=2"; cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; } > "$1/.spiceinit"
cd "$1" && ngspice -b deck.sp
