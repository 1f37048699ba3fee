#!/bin/sh
# Stands in for apt-get in tests/checks/setup.py (linked as apt-get first on PATH): installs nothing,
# appends its arguments as one line to $APT_RECORD, exits 0.
echo "$*" >> "${APT_RECORD:?}"
