#!/usr/bin/env python3
"""Independent measurement of a chain's phase-line load (issue 20): Ce and Re per phase line of an
extracted chain, from a bench written here, apart from flow/chain/system.py's load step, to check
the Ce, Re and Eq. (2) L that system.py prints (flow/check/eq2_check.py compares them).

    chain_load.py --netlist build/chain8/extract/chain8.spice [--corner typ] [--f-mhz 10]
                  [--cycles 16] --out DIR [--json OUT.json]

The quantities are the ones system.py defines (reports/chain.md, "Extracted load and Eq. (2)"):
  * the chain alone on four ideal trapezoidal power clocks 0..VDD at f, each quarter period a ramp
    or a plateau, PCk rising during [kT/4, (k+1)T/4]; VDD constant, the LX nodes (the generator's
    driver outputs) left to the drivers, no inductor;
  * Ce of line k: the charge PCk's source delivers over its rising ramp, over VDD;
  * Re of line k: Vrms^2 over a quarter of the power the four lines take together.

What is written differently, on purpose: the netlist is read here (own parser: ports from its
.subckt line, continuation lines joined, the kit model's layout estimate off with pre_layout=0,
the fingers not merged); the clocks are explicit PWL corners, not PULSE sources; the charge and
the energy are ngspice's own `meas ... integ` over the measured cycles, not an integration of
written waveforms; Vrms^2 of the ideal trapezoid is taken from its definition (5/12 VDD^2), not
from the waveform; the simulator runs with ngspice's own tolerances and a largest step of T/100.
The DIN bits are system.py's pattern() (the stimulus both benches must share: the lines' charge
depends on how often the data changes, e.g. PC3 takes 256.5 fF with DIN held at 0 against 281 fF
with the pattern), entering in the middle of PC3's wait as there; the measured window is the same,
the 8 whole cycles before the last.
Also written: each phase net's extracted capacitance, summed from the netlist's capacitors (the
wiring's share of Ce; the devices take the rest).

Exit 0 on a finished run, 2 on bad input (no netlist, no .subckt, a port missing), 1 when ngspice
fails.
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "chain"))
import system  # noqa: E402  (only its pattern(): the DIN bits both benches must share)

CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
# ngspice's own tolerances and a largest step of T/100: Ce within 0.8 % of reltol 1e-4 with T/200
# (chain8: 261.5, 233.6, 239.4, 280.3 against 263.3, 234.5, 240.9, 282.7 fF) for half the CPU (51
# against 106 s); the four lines' energy moves more (73.25 against 78.45 fJ), see eq2_check.py.
OPTIONS = ".options"
STEPS = 100          # largest time step T/STEPS
MEASURED = 8         # the last MEASURED whole cycles before the final one are measured, as system.py
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Bad(Exception):
    pass


def read_netlist(path):
    """(subckt name, ports, text with pre_layout=0 on every kit MOS instance)."""
    if not os.path.isfile(path):
        raise Bad(f"no extracted netlist {path}")
    with open(path) as f:
        lines = re.sub(r"\n\+", " ", f.read()).splitlines()
    heads = [l.split() for l in lines if l.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise Bad(f"{path}: {len(heads)} .subckt lines (one expected)")
    name, ports = heads[0][1], heads[0][2:]
    for p in ["DIN", "VDD", "VSS"] + [f"PC{k}" for k in range(4)]:
        if p not in ports:
            raise Bad(f"{path}: port {p} missing from .subckt {name}")
    body = [l + " pre_layout=0" if l[:1] in "Xx" and re.search(r"\ssg13_[lh]v_[np]mos\b", l) else l for l in lines]
    return name, ports, "\n".join(body)


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not m:
        raise Bad(f"capacitor value {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def wiring_caps(text):
    """{PCk: extracted capacitance from PCk to every other net (F)}, from the C lines."""
    out = {f"PC{k}": 0.0 for k in range(4)}
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 4 and w[0][:1] in "Cc":
            for a, b in ((w[1], w[2]), (w[2], w[1])):
                if a in out and b != a:
                    out[a] += value(w[3])
    return out


def trapezoid(k, vdd, T, cycles):
    """PWL corners of phase k: 0, ramp up over [kT/4, (k+1)T/4], plateau, ramp down, 0."""
    R = T / 4
    pts = [(0.0, 0.0)]
    for c in range(cycles):
        t0 = c * T + k * R
        pts += [(t0, 0.0), (t0 + R, vdd), (t0 + 2 * R, vdd), (t0 + 3 * R, 0.0)]
    pts.append((cycles * T + k * R, 0.0))
    seen, out = set(), []
    for t, v in pts:
        if t not in seen:
            seen.add(t)
            out.append((t, v))
    return f"VPC{k} pc{k} 0 PWL(" + " ".join(f"{t:.9e} {v:g}" for t, v in out) + ")"


def din(bits, T, vdd, edge=2e-9):
    """DIN: bit i from i*T + 3T/8 (the middle of PC3's wait, when if_sync's latch is open), each
    change over `edge`; 0 before the first bit."""
    t0 = 3 * T / 8
    pts, v = [(0.0, 0.0)], 0.0
    for i, b in enumerate(bits):
        if vdd * b != v:
            pts += [(i * T + t0 - edge, v), (i * T + t0, vdd * b)]
            v = vdd * b
    return "VDIN din 0 PWL(" + " ".join(f"{t:.9e} {x:g}" for t, x in pts) + ")"


def deck(name, ports, body, corner, f_mhz, cycles, bits):
    section, vdd, temp = CORNERS[corner]
    T = 1e-6 / f_mhz
    node = {"VSS": "0", "VDD": "vdd", "DIN": "din", **{f"PC{k}": f"pc{k}" for k in range(4)}}
    L = [f"* chain_load: {name} {corner} {f_mhz} MHz", f".lib cornerMOSlv.lib {section}"]
    if re.search(r"\ssg13_hv_", body):
        L.append(f".lib cornerMOShv.lib {section}")
    L += [f".temp {temp}", OPTIONS, body, f"VDD vdd 0 {vdd}", din(bits, T, vdd)]
    L += [trapezoid(k, vdd, T, cycles) for k in range(4)]
    conn = []
    for p in ports:
        n = node.get(p, p.lower())
        conn.append(n)
        if p not in node and not p.startswith(("LX", "DOUT")):
            L.append(f"RFLOAT_{p} {n} 0 1e12")  # a port with no driver here: a DC path only
    L.append("XCH " + " ".join(conn) + f" {name}")
    first, last = cycles - 1 - MEASURED, cycles - 1
    ctl = [".control", f"tran {T / STEPS:.4e} {last * T:.9e} 0 {T / STEPS:.4e}"]
    for k in range(4):
        ctl.append(f"let p{k} = v(pc{k}) * i(vpc{k})")
        for c in range(first, last):
            r0 = c * T + k * T / 4
            ctl.append(f"meas tran q{k}_{c} integ i(vpc{k}) from={r0:.9e} to={r0 + T / 4:.9e}")
        ctl.append(f"meas tran e{k} integ p{k} from={first * T:.9e} to={last * T:.9e}")
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", {"T": T, "vdd": vdd, "first": first, "last": last}


def measure(name, ports, body, corner, f_mhz, cycles, bits, out):
    os.makedirs(out, exist_ok=True)
    spiceinit.write(out)
    text, info = deck(name, ports, body, corner, f_mhz, cycles, bits)
    with open(os.path.join(out, "load.sp"), "w") as f:
        f.write(text)
    env = pdk.env(OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "load.sp"], cwd=out, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(out, "load.log"), "w") as f:
        f.write(log)
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(q\d_\d+|e\d)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    span = range(info["first"], info["last"])
    want = [f"q{k}_{c}" for k in range(4) for c in span] + [f"e{k}" for k in range(4)]
    if p.returncode != 0 or any(w not in got for w in want):
        raise RuntimeError(f"ngspice exit {p.returncode}, measurements {sorted(got)}; see {out}/load.log")
    T, vdd = info["T"], info["vdd"]
    # the source's current is positive into its + terminal: the line takes -q
    ce = [-sum(got[f"q{k}_{c}"] for c in span) / MEASURED / vdd for k in range(4)]
    e_lines = -sum(got[f"e{k}"] for k in range(4)) / MEASURED
    vrms2 = 5 / 12 * vdd ** 2   # (1/3 + 1 + 1/3 + 0) / 4 of VDD^2 over the four quarters
    re_ = vrms2 / (e_lines / 4 / T)
    return {"netlist_cell": name, "corner": corner, "f_mhz": f_mhz, "cycles": cycles, "bits": bits,
            "measured_cycles": [info["first"], info["last"]], "Ce_fF": [x * 1e15 for x in ce],
            "Ce_mean_fF": sum(ce) / 4 * 1e15, "E_lines_fJ": e_lines * 1e15, "Re_Mohm": re_ / 1e6}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--f-mhz", type=float, default=10.0)
    ap.add_argument("--cycles", type=int, default=16, help="cycles simulated: DIN carries cycles - 2 bits")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json")
    a = ap.parse_args()
    try:
        if a.corner not in CORNERS:
            raise Bad(f"--corner {a.corner}: one of {', '.join(CORNERS)}")
        if not 0.1 <= a.f_mhz <= 100 or a.cycles < MEASURED + 3:
            raise Bad(f"--f-mhz {a.f_mhz:g} (0.1..100) or --cycles {a.cycles} (at least {MEASURED + 3})")
        name, ports, body = read_netlist(a.netlist)
        wires = wiring_caps(body)
    except Bad as e:
        print(f"chain_load: {e}", file=sys.stderr)
        return 2
    try:
        res = measure(name, ports, body, a.corner, a.f_mhz, a.cycles, system.pattern(a.cycles - 2), a.out)
    except RuntimeError as e:
        print(f"chain_load: {e}", file=sys.stderr)
        return 1
    res["wiring_fF"] = [wires[f"PC{k}"] * 1e15 for k in range(4)]
    print(f"[chain_load] {name} {a.corner} {a.f_mhz:g} MHz: Ce per phase "
          f"{', '.join(f'{x:.1f}' for x in res['Ce_fF'])} fF (wiring alone "
          f"{', '.join(f'{x:.1f}' for x in res['wiring_fF'])} fF); the four lines take {res['E_lines_fJ']:.2f} fJ "
          f"per cycle; Re {res['Re_Mohm']:.3f} Mohm")
    if a.json:
        with open(a.json, "w") as f:
            json.dump(res, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
