#!/bin/sh
# A planted ngspice for tests/checks/cli.py.
# - It fails when its session runs in a folder named "slow" (char.py runs each corner in a folder of
#   that corner's name); every other session is the real ngspice ($REAL_NGSPICE).
# - With $NGSPICE_HOLD set, such a session first waits until that file exists: the test makes it
#   once it has done what must happen while the run is still going (an event, not a timer).
# - With $NGSPICE_HOLD_EVERY set, every session (slow too) waits so, before anything else: a run
#   whose sessions are all held can be stopped with none of its corners finished.
# A hang guard: after 3000 looks (~10 min) a held session gives up, exit 1.
hold() {
  n=0
  while [ ! -e "$1" ]; do
    n=$((n + 1))
    if [ "$n" -gt 3000 ]; then echo "held ngspice never released ($1)" >&2; exit 1; fi
    sleep 0.2
  done
}
[ -n "$NGSPICE_HOLD_EVERY" ] && hold "$NGSPICE_HOLD_EVERY"
case "$(basename "$PWD")" in
  slow) echo "planted failure: the slow corner's ngspice exits 1" >&2; exit 1 ;;
esac
[ -n "$NGSPICE_HOLD" ] && hold "$NGSPICE_HOLD"
exec "$REAL_NGSPICE" "$@"
