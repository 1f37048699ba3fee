"""Measurements on a bench run (the wrdata file of bench.control_lines): energy per cycle, output
swing, evaluate-to-hold delay, and the functional check against the cell's function, all over
whole measured cycles. Definitions: docs/characterisation.md."""

from bench import MEASURE, SETTLE, expected


def read_wrdata(path, ncols):
    """wrdata writes 'time value' per vector; returns time and the value columns."""
    t, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) < 2 * ncols:
                continue
            t.append(float(w[0]))
            for k in range(ncols):
                cols[k].append(float(w[2 * k + 1]))
    return t, cols


def interp(t, v, x):
    """Linear interpolation of v at time x (t ascending)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossing(t, v, level, t0, t1, rising=True):
    """First time in [t0, t1] where v crosses level in the given direction, or None."""
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a)
    return None


def analyse(wr_path, info):
    T, vdd = info["T"], info["vdd"]
    t, (pc, y, yn, p) = read_wrdata(wr_path, 4)
    t0, t1 = SETTLE * T, (SETTLE + MEASURE) * T
    # Energy: trapezoid integral of the DUT's net power over the measured whole cycles.
    e = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b > a:
            pa = interp(t, p, a)
            pb = interp(t, p, b)
            e += 0.5 * (pa + pb) * (b - a)
    energy_fj = e / MEASURE * 1e15
    hi_min, lo_max, delays, errors, lags = None, None, [], [], []
    for c in range(SETTLE, SETTLE + MEASURE):
        hold0, hold1 = c * T + 3 * T / 4, c * T + T
        mid = c * T + 7 * T / 8
        vy, vyn = interp(t, y, mid), interp(t, yn, mid)
        # Hold window: sample it densely for the rails' worst values.
        for k in range(41):
            x = hold0 + (hold1 - hold0) * k / 40
            a, b = interp(t, y, x), interp(t, yn, x)
            hi_min = max(a, b) if hi_min is None else min(hi_min, max(a, b))
            lo_max = min(a, b) if lo_max is None else max(lo_max, min(a, b))
        vals = dict(zip(info["inputs"], info["bits"][c]))
        want = expected(info["cell"], vals)
        got = 1 if vy > vdd / 2 else 0
        valid = (vy > vdd / 2) != (vyn > vdd / 2)
        if not valid or got != want:
            errors.append(f"cycle {c}: inputs {vals} want Y={want}, got Y={vy:.2f} V, Y_N={vyn:.2f} V")
        # Evaluate-to-hold delay: PC2 through 10 % of VDD rising, to the high output through 90 %
        # of its hold value.
        high = y if vy > vyn else yn
        vhold = max(vy, vyn)
        ts = crossing(t, pc, 0.1 * vdd, c * T + T / 2 - T / 8, c * T + 3 * T / 4)
        te = crossing(t, high, 0.9 * vhold, c * T + T / 2 - T / 8, hold1) if ts is not None else None
        if ts is not None and te is not None:
            delays.append(te - ts)
        # Drive: how far the rising output lags its clock in the middle of the ramp.
        tm = c * T + T / 2 + T / 8
        lags.append(interp(t, pc, tm) - max(interp(t, y, tm), interp(t, yn, tm)))
    return {
        "energy_fj": energy_fj,
        "swing_high_min_v": hi_min,
        "swing_low_max_v": lo_max,
        "delay_eh_ns": (sum(delays) / len(delays) * 1e9) if delays else float("nan"),
        "lag_mv": sum(lags) / len(lags) * 1e3,
        "errors": errors,
    }
