#!/usr/bin/env bash
# phase.sh LABEL CMD [ARG...]: run CMD; when $CI_TIMES names a file (.ci/run sets it), append the line
# "LABEL SECONDS" (its wall time) to that file. The exit code is CMD's. Without CI_TIMES it only runs CMD.
[ $# -ge 2 ] && [[ $1 =~ ^[a-z0-9-]+$ ]] || { echo "phase.sh: usage: phase.sh LABEL CMD [ARG...] (LABEL: a-z, 0-9, -)" >&2; exit 2; }
label=$1
shift
[ -n "${CI_TIMES:-}" ] || exec "$@"
start=${EPOCHREALTIME//[.,]/}
"$@"
rc=$?
us=$(( ${EPOCHREALTIME//[.,]/} - start ))
printf '%s %d.%01d\n' "$label" $((us / 1000000)) $((us % 1000000 / 100000)) >> "$CI_TIMES"
exit $rc
