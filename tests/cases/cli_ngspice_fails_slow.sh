#!/bin/sh
# A planted failing corner for tests/checks/cli.py: an ngspice that fails when its session runs in
# a folder named "slow" (char.py runs each corner in a folder of that corner's name); every other
# session is the real ngspice ($REAL_NGSPICE).
case "$(basename "$PWD")" in
  slow) echo "planted failure: the slow corner's ngspice exits 1" >&2; exit 1 ;;
esac
exec "$REAL_NGSPICE" "$@"
