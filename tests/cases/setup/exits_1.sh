#!/bin/sh
# Stands in for a tool that is on PATH but does not run (linked as cargo or python3 in tests/checks/setup.py).
exit 1
