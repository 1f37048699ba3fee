#!/bin/sh
# A PYTHON_EXE without the klayout module: python3 without its site-packages (-S).
exec python3 -S "$@"
