#!/bin/sh
# A planted failing corner for tests/checks/cli.py: an ngspice that fails when its session runs in
# a folder named "slow" (char.py runs each corner in a folder of that corner's name); every other
# session is the real ngspice ($REAL_NGSPICE). With $NGSPICE_HOLD set, such a session first waits
# until that file exists: the test makes it once it has done what must happen while the run is
# still going (an event, not a timer). A hang guard: after 3000 looks (~10 min) it gives up, exit 1.
case "$(basename "$PWD")" in
  slow) echo "planted failure: the slow corner's ngspice exits 1" >&2; exit 1 ;;
esac
if [ -n "$NGSPICE_HOLD" ]; then
  n=0
  while [ ! -e "$NGSPICE_HOLD" ]; do
    n=$((n + 1))
    if [ "$n" -gt 3000 ]; then echo "held ngspice never released ($NGSPICE_HOLD)" >&2; exit 1; fi
    sleep 0.2
  done
fi
exec "$REAL_NGSPICE" "$@"
