# CI time, measured

`.ci/run` on a clean clone of main (c0417e6) with an empty HOME (`HOME=$(mktemp -d)
RUSTUP_HOME=/root/.rustup CI=true bash .ci/run < /dev/null`), on this project's 8-core machine with
nothing else running, 2026-12-17. The figures are what .ci/run printed (build/ci/times.txt).

| step | wall (s) |
|---|---|
| set-up (make setup: Debian packages present, build/venv made, crates fetched into the empty HOME, tools checked) | 16.3 |
| build (cargo build --release --locked) | 21.4 |
| cargo test | 7.5 |
| flow tests (64 tests, 8 at a time) | 957.7 |
| total wall of .ci/run | 1003.3 (16.7 min) |

CPU of .ci/run's children: 120.3 min user + 6.4 min system = 126.7 CPU-min (the project's budget is
about 150; on a 2-core machine that is about 65 min of wall at best). Result: 64 passed, 0 failed.
The clone's tree was unchanged afterwards (`git status` empty).

The longest tests (wall, with 8 running at a time): test_chip_pads_seal_faults 834.6 s (the exact
call `etchphase chip --pads --seal`, 753 s of it, the kit's filler on one core), test_cmos_liberty_by_simulation
568.0 s, test_generator_startup_and_swing 560.7 s, test_kit_fidelity 521.1 s, test_char_reproduces_table
477.1 s (the exact call `etchphase char --corner typ,slow`), test_orfs_cmos_gate 421.2 s,
test_orfs_adb_chain32 365.9 s, test_extraction_and_function 364.3 s.

An earlier clean-clone run of the same day (0106f30) took 961.5 s wall and 119.6 CPU-min; it failed
test_cli_char_runs once (a race in its step D under load, since made an event: the SIGTERM now comes
while both corners' sessions are held).

Over 60 minutes of wall, the unmet list that .ci/run prints holds a "CI wall time" row with the
figure (flow/release/unmet.py --ci-wall); the time never changes the verdict.

## Issue 21 (pcg_q4_hv drawn), 2026-12-17

`.ci/run` on a clean clone of main (3a72306) with an empty HOME, same command: **65 passed, 0 failed**.
- Wall: setup 29.3 s, build 40.1 s, cargo test 12.7 s, flow tests 2368.9 s; **2451.5 s (40.9 min) in all**.
- CPU of the children: 300.6 min user + 10.3 min system = **310.9 CPU-min** (the harness counted 305.8 min).
- The machine was about 2.3 times slower than for the run above: tests this issue did not touch took 2.2-2.4 times their wall then.
  - test_chip_pads_seal_faults: 1991.8 s against 834.6 s.
  - test_kit_fidelity: 1189.6 s against 521.1 s.
  - test_cmos_liberty_by_simulation: 1197.2 s against 568.0 s.
  - The load average stayed at 23-28 throughout, and fell to 0.1 when the run ended.
- Scaled by 2.3, the suite is about 133 CPU-min on the machine of the run above.
- This issue added test_generator_q4_extracted: 968 CPU-s here (494 s for the extracted start check at three corners, 474 s for the planted fault), 906 CPU-s when measured alone on a quieter machine. It also enlarged the CMOS abutment array, whose rows now reach 591 um with the 144 um cell (test_cmos_abutment_array 158.4 s).
