"""Limits by count, never by seconds (issue 20): the tool's speed claims as instruction counts.

A test verdict may not depend on a wall or CPU time (the machine is shared: a time measures its
load as much as the tool). Each speed claim is turned into a count of instructions retired under
valgrind's callgrind, which is the same for the same binary and input however loaded the machine
is (measured: the same count to the instruction in repeated runs under a load of ~40).

Conversion of seconds to instructions: IPS instructions per second of CPU, an assumption for a
slow CI core (2 GHz at one instruction per cycle). This machine retired 2.11e9 instructions of
`etchphase cell --all` in 0.22-0.23 s of CPU, ~9e9 per second: the assumption is ~4.5x slower than
the machine the claims were measured on, so a claim that holds as a count holds on a much slower
core than this one.

    budget(seconds)                -> the instruction budget of a claim in seconds
    instructions(argv, log_dir)    -> (instructions, CompletedProcess) of one run under callgrind
    check_budget(what, n, limit)   a count over its budget fails (AssertionError)
    check_growth(what, ratio, k)   a growth ratio outside [k / SLACK, k * SLACK] fails
"""
import os
import re
import shutil
import subprocess

IPS = 2_000_000_000        # assumed instructions per second of CPU (see above)
SLACK = 1.25               # a linear construction grows by k for k times the items: allowed k/1.25..k*1.25
VALGRIND = "/usr/bin/valgrind"


def budget(seconds):
    """Instructions that run in `seconds` at IPS."""
    return round(seconds * IPS)


# The claims, in seconds as the issues state them, and as budgets.
CELL_ONE = budget(0.1)       # `etchphase cell <one cell>` "well under a second": a tenth of one
CELL_ALL = budget(2.0)       # `etchphase cell --all` "under 2 seconds"
CHAIN_STAGES = 65536         # `etchphase chain --stages 65536 --per-row 16` "under 15 s"
CHAIN_ALL = budget(15.0)


def instructions(argv, log_dir, env=None, cwd=None):
    """Run argv under callgrind (the process itself, not its children). -> (instructions retired,
    the CompletedProcess with the program's own stdout and stderr). valgrind's messages go to
    log_dir/callgrind.<pid>.log. A missing valgrind or a run without a count is an error: the test
    cannot run, so it fails."""
    vg = shutil.which("valgrind") or (VALGRIND if os.access(VALGRIND, os.X_OK) else None)
    assert vg, "valgrind not found (needed to count instructions)"
    os.makedirs(log_dir, exist_ok=True)
    log = os.path.join(log_dir, "callgrind.%p.log")
    e = dict(os.environ)
    e.pop("SOURCE_DATE_EPOCH", None)
    e.update(env or {})
    # timeout: a hang guard only, no verdict depends on it
    p = subprocess.run([vg, "--tool=callgrind", "--callgrind-out-file=/dev/null", f"--log-file={log}", *argv],
                       capture_output=True, text=True, env=e, cwd=cwd, timeout=1800)
    logs = [os.path.join(log_dir, f) for f in os.listdir(log_dir) if f.startswith("callgrind.")]
    counts = []
    for f in logs:
        with open(f) as fh:
            counts += [int(x) for x in re.findall(r"Collected : (\d+)", fh.read())]
        os.remove(f)
    assert len(counts) == 1, f"callgrind gave {len(counts)} counts for {argv} (exit {p.returncode}): {p.stderr[-400:]}"
    return counts[0], p


def check_budget(what, count, limit):
    """count <= limit passes; one instruction over fails. -> a summary line."""
    if count > limit:
        raise AssertionError(f"{what}: {count:,} instructions, over its budget of {limit:,} "
                             f"({limit / IPS:g} s at {IPS:.0e} instructions/s)")
    return f"{count:,} instructions ({100 * count / limit:.0f} % of {limit:,})"


def check_growth(what, ratio, k, slack=SLACK):
    """A linear cost grows by k when the items grow by k: ratio in [k / slack, k * slack] passes.
    Above it the cost is super-linear (the old chain construction, N^1.65, grew 73.7x from 1024 to
    16384 stages with its fixed part taken off), below it the count missed the work. -> a summary
    line."""
    lo, hi = k / slack, k * slack
    if not lo <= ratio <= hi:
        raise AssertionError(f"{what}: the count grew {ratio:.2f}x for {k:g}x the items, outside "
                             f"{lo:g}..{hi:g} (linear within {slack:g}x)")
    return f"{ratio:.2f}x for {k:g}x (allowed {lo:g}..{hi:g})"
