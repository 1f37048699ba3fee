#!/usr/bin/env python3
"""The chain as one system in ngspice: the extracted, routed chain (Magic) with its on-chip
four-phase generator (the four pcg_drv and clamps are inside the chain) and four ideal external
inductors, a data pattern entering through if_sync and leaving through if_sense.

  system.py --chain build/chain32 [--f-mhz 10] [--corner typ] [--out DIR] [--cmos]

Steps (each prints a line with its time):
  1. load: the chain on four ideal trapezoidal power clocks at f (no ring): the charge each
     phase line takes on its rising ramp gives Ce, the energy it takes per cycle gives Re
     (Re = Vrms^2 / P), and the energy of the logic per cycle.
  2. Eq. (2) of refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt (line 56) with that Ce,
     Re and r_ds from pcg_drv's operating point, next to the paper's 1 mH / 500 fF case; the
     inductance that puts the ring at f.
  3. ring: the generator rings with that L; the measured frequency places the data pattern.
  4. system: the ring and the pattern: the pattern must come out of if_sense shifted by N/4 cycles
     (the check fails otherwise); frequency, phase error, swing, start-up, efficiency, energy
     per bit per stage, total power.
  5. --cmos: a shift register of N sg13g2_dfrbp_1 from the kit's netlists at the same data rate in
     the same bench style, for the comparison.
Writes OUT/system.json. Exit 1 when the pattern does not come through.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "pcg"))
import pcglib  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125)}


def run(deck, d, name="deck.sp", timeout=3600):
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")) as src, \
            open(os.path.join(d, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    with open(os.path.join(d, name), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    p = subprocess.run(["ngspice", "-b", name], cwd=d, env=env, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^Error", log, re.M):
        raise RuntimeError(f"ngspice failed in {d}: {log[-1500:]}")


def extracted(chain_dir, name):
    path = os.path.join(chain_dir, "extract", name + ".spice")
    with open(path) as f:
        text = f.read()
    # Parasitics are extracted: the kit model's layout estimate off.
    text = "\n".join(l + " pre_layout=0" if l.startswith("X") and " sg13_lv_" in l else l for l in text.splitlines())
    ports = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
    return text, ports, text.splitlines()[0].lstrip("* ")


def din_pwl(bits, t_first, T, vdd, edge=2e-9):
    """DIN: bit i from t_first + i*T on (each edge in 'edge')."""
    pts = [(0.0, vdd * bits[0])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = t_first + i * T
            pts += [(t, vdd * bits[i - 1]), (t + edge, vdd * bits[i])]
    return "VDIN din 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def pattern(n):
    """A pseudo-random bit pattern (7-bit LFSR), deterministic."""
    s, out = 0x5B, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(s & 1)
    return out


def sample(t, v, at):
    return pcglib.read_wrdata and [v[min(range(len(t)), key=lambda i: abs(t[i] - x))] for x in at]


def check_pattern(t, q, bits, starts, T, latency, vdd):
    """DOUT after each capture against DIN delayed by `latency` cycles: returns (ok, got, want)."""
    got, want = [], []
    for i, b in enumerate(bits):
        ts = starts[i] + (latency + 0.9) * T
        if ts > t[-1] - T / 10:
            break
        j = min(range(len(t)), key=lambda k: abs(t[k] - ts))
        got.append(1 if q[j] > vdd / 2 else 0)
        want.append(b)
    return got == want and len(got) >= 8, got, want


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--chain", required=True, help="folder of a routed chain (run.py) with extract/")
    ap.add_argument("--f-mhz", type=float, default=10.0)
    ap.add_argument("--corner", default="typ", choices=list(CORNERS))
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--out")
    ap.add_argument("--cmos", action="store_true")
    ap.add_argument("--L", type=float, help="skip steps 1-2 and use this inductance (H)")
    ap.add_argument("--steps", type=int, default=500, help="time steps per period")
    a = ap.parse_args()
    found = sorted(f[:-6] for f in os.listdir(os.path.join(a.chain, "extract")) if re.match(r"chain\d+\.spice$", f))
    if not found:
        print(f"system.py: no extracted chain in {a.chain}/extract (run flow/extract/extract.py)", file=sys.stderr)
        return 2
    name = found[0]
    n_stages = int(name[5:])
    out = a.out or os.path.join(a.chain, "system")
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    section, vdd, temp = CORNERS[a.corner]
    sub, ports, extractor = extracted(a.chain, name)
    latency = n_stages // 4
    res = {"chain": name, "stages": n_stages, "corner": a.corner, "extractor": extractor}
    T = 1e-6 / a.f_mhz
    inst = "XCH " + " ".join(p.lower() if p not in ("VSS",) else "0" for p in ports) + f" {name}"
    head = [f"* {name} system bench ({a.corner})", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
            ".options method=gear", sub, f"VDD vdd 0 {vdd}"]

    cycles = latency + a.bits + 3
    bits = pattern(a.bits + latency + 3)
    e_ph = None
    if a.L is None:
        L, e_ph = load_and_eq2(a, out, head, inst, T, vdd, cycles, bits, latency, res)
    else:
        L = a.L
        res["L_H"] = L
    ok = ring_and_system(a, out, head, inst, T, vdd, bits, latency, L, n_stages, e_ph, res, section, temp)
    with open(os.path.join(out, "system.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 0 if ok else 1


def load_and_eq2(a, out, head, inst, T, vdd, cycles, bits, latency, res):
    # ---- 1. load: ideal four-phase trapezoids, every quarter a ramp or a plateau
    t0 = time.time()
    lines = list(head)
    for k in range(4):
        lines.append(f"VPC{k} pc{k} 0 PULSE(0 {vdd} {k * T / 4:.6e} {T / 4:.6e} {T / 4:.6e} {T / 4:.6e} {T:.6e})")
    # DIN changes in the middle of PC3's wait: PC3 rises at 3T/4, so it waits in [T/2, 3T/4) - T
    lines.append(din_pwl(bits, T / 2 - T / 8 + 0.0, T, vdd))
    lines.append(inst)
    lines += [".control", f"tran {T / a.steps:.4e} {cycles * T:.6e}",
              "wrdata load.dat " + " ".join(f"v(pc{k}) i(vpc{k})" for k in range(4)) + " v(dout) v(din) i(vdd)",
              "quit", ".endc", ".end"]
    run("\n".join(lines) + "\n", os.path.join(out, "load"))
    t, cols = pcglib.read_wrdata(os.path.join(out, "load", "load.dat"))
    pc, ipc, q, din, idd = cols[0:8:2], cols[1:8:2], cols[8], cols[9], cols[10]
    w0, w1 = 3 * T, (cycles - 1) * T
    ce, e_ph, re_ = [], [], []
    for k in range(4):
        # charge on each rising ramp (source current is negative when delivering)
        qs = []
        c = 3
        while (c + 1) * T < w1:
            r0, r1 = c * T + k * T / 4, c * T + k * T / 4 + T / 4
            qs.append(pcglib.integrate(t, [-x for x in ipc[k]], r0, r1))
            c += 1
        ce.append(sum(qs) / len(qs) / vdd)
        e = pcglib.integrate(t, [-v * i for v, i in zip(pc[k], ipc[k])], w0, w1) / ((w1 - w0) / T)
        e_ph.append(e)
    # The lines couple (the four tracks run side by side through every cell), so energy moves
    # from phase to phase every cycle without being dissipated: one line alone can even show a
    # negative energy. Only the four lines' sum is the logic's dissipation; each line's Re is the
    # one that would dissipate a quarter of it.
    for k in range(4):
        vrms2 = pcglib.integrate(t, [v * v for v in pc[k]], w0, w1) / (w1 - w0)
        re_.append(vrms2 / (sum(e_ph) / 4 / T) if sum(e_ph) > 0 else float("inf"))
    e_vdd_load = pcglib.integrate(t, [-vdd * i for i in idd], w0, w1) / ((w1 - w0) / T)
    starts = [T / 2 - T / 8 + i * T for i in range(len(bits))]
    ok_load, got, want = check_pattern(t, q, bits, starts, T, latency, vdd)
    res["load"] = {"f_mhz": a.f_mhz, "Ce_fF": [x * 1e15 for x in ce], "E_phase_fJ": [x * 1e15 for x in e_ph],
                   "Re_Mohm": [x / 1e6 for x in re_], "E_vdd_fJ": e_vdd_load * 1e15, "pattern_ok": ok_load,
                   "got": got, "want": want}
    print(f"[load] Ce per phase {', '.join(f'{x * 1e15:.1f}' for x in ce)} fF; logic energy per cycle "
          f"{sum(e_ph) * 1e15:.2f} fJ on the four clocks + {e_vdd_load * 1e15:.2f} fJ from VDD; pattern "
          f"{'ok' if ok_load else 'WRONG'} ({time.time() - t0:.0f} s)", flush=True)

    # ---- 2. Eq. (2)
    op = pcglib.drv_op(a.corner)
    rds = op["rds"] if isinstance(op, dict) and "rds" in op else None
    cm = sum(ce) / 4
    rem = sum(x for x in re_ if math.isfinite(x)) / max(1, sum(1 for x in re_ if math.isfinite(x)))
    eq = {"rds_ohm": rds, "Ce_fF": cm * 1e15, "Re_Mohm": rem / 1e6}
    if rds:
        f_of = lambda L, C, R: math.sqrt((rds + R) / (R * C * L)) / (2 * math.pi)
        eq["f0_1mH_500fF_MHz"] = f_of(1e-3, 500e-15, 2e6) / 1e6
        eq["f0_1mH_chain_MHz"] = f_of(1e-3, cm, rem) / 1e6
        eq["L_for"] = {f"{f}MHz": (rds + rem) / (rem * cm * (2 * math.pi * f * 1e6) ** 2) for f in (1, 3, 10)}
    res["eq2"] = eq
    L = eq["L_for"][f"{int(a.f_mhz) if a.f_mhz.is_integer() else a.f_mhz}MHz"] if rds and f"{int(a.f_mhz)}MHz" in eq["L_for"] else 1e-3
    res["L_H"] = L
    print(f"[eq2] r_ds {rds:.4g} ohm, Ce {cm * 1e15:.1f} fF, Re {rem / 1e6:.2f} Mohm: f0(1 mH, chain) "
          f"{eq.get('f0_1mH_chain_MHz', float('nan')):.2f} MHz, f0(1 mH, 500 fF) {eq.get('f0_1mH_500fF_MHz', float('nan')):.3f} MHz; "
          f"L for {a.f_mhz:g} MHz = {L * 1e3:.3f} mH", flush=True)
    return L, e_ph


def ring_and_system(a, out, head, inst, T, vdd, bits, latency, L, n_stages, e_ph, res, section, temp):
    # ---- 3./4. the ring, then the ring with the pattern
    def ring_deck(with_din, t_first, T_ring, tstop):
        lines = list(head)
        for k in range(4):
            lines.append(f"L{k} lx{k} pc{k} {L:.6e}")
        if with_din:
            lines.append(din_pwl(bits, t_first, T_ring, vdd))
        else:
            lines.append("VDIN din 0 0")
        lines.append(inst)
        lines.append(f".ic v(pc0)={vdd}")
        lines += [".control", f"tran {T / a.steps:.4e} {tstop:.6e} uic",
                  "wrdata ring.dat " + " ".join(f"v(pc{k})" for k in range(4)) + " i(vdd) v(dout) v(din)", "quit",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    t0 = time.time()
    t_ring = 12 * T
    run(ring_deck(False, 0, T, t_ring), os.path.join(out, "ring"))
    t, cols = pcglib.read_wrdata(os.path.join(out, "ring", "ring.dat"))
    m = pcglib.measure(t, cols[:4], [cols[4]], [vdd], vdd, 1e12, nper=6)
    if not m.get("osc"):
        print("[ring] no oscillation", file=sys.stderr)
        res["ring"] = {"osc": False}
        return False
    Tr = 1 / m["f"]
    # PC3's rising crossings: DIN changes half a quarter before PC3 starts rising.
    r3 = pcglib.crossings(t, cols[3], vdd / 2, True)
    print(f"[ring] f {m['f'] / 1e6:.3f} MHz, phase error {m['phase_err']:.1f} deg, order "
          f"{'ok' if m['order_ok'] else 'WRONG'}, start-up {m['t_start'] * 1e6:.2f} us ({time.time() - t0:.0f} s)", flush=True)
    first = [x for x in r3 if x > m["t_start"] + Tr][0]
    t_first = first - Tr * (0.125 + 0.125)  # PC3 crosses VDD/2 mid-ramp; its wait ends a quarter before
    t_first -= (len(bits)) * 0  # bits start here
    tstop = t_first + (len(bits) + 1) * Tr
    t0 = time.time()
    run(ring_deck(True, t_first - Tr * 0, Tr, tstop), os.path.join(out, "system"))
    t, cols = pcglib.read_wrdata(os.path.join(out, "system", "ring.dat"))
    ms = pcglib.measure(t, cols[:4], [cols[4]], [vdd], vdd, 1e12, nper=min(8, len(bits) - 2))
    q = cols[5]
    starts = [t_first + i * Tr for i in range(len(bits))]
    ok, got, want = check_pattern(t, q, bits, starts, Tr, latency, vdd)
    tw0, tw1 = ms["window"]
    ncyc = (tw1 - tw0) * ms["f"]
    e_dc = pcglib.integrate(t, [-vdd * i for i in cols[4]], tw0, tw1) / ncyc
    e_logic = sum(e_ph) if e_ph else float("nan")  # at the ideal clocks' frequency
    res["system"] = {"f_MHz": ms["f"] / 1e6, "phase_err_deg": ms["phase_err"], "order_ok": ms["order_ok"],
                     "swing_V": [ms["vmin"], ms["vmax"]], "t_start_us": ms["t_start"] * 1e6,
                     "E_dc_per_cycle_fJ": e_dc * 1e15, "P_total_uW": e_dc * ms["f"] * 1e6,
                     "E_per_bit_per_stage_fJ": e_dc / n_stages * 1e15,
                     "efficiency": e_logic / e_dc if e_dc > 0 else float("nan"),
                     "pattern_ok": ok, "got": got, "want": want}
    print(f"[system] pattern {'ok' if ok else 'WRONG'} ({sum(g == w for g, w in zip(got, want))}/{len(want)} bits); "
          f"f {ms['f'] / 1e6:.3f} MHz; {e_dc * 1e15:.1f} fJ per cycle from VDD = {e_dc / n_stages * 1e15:.2f} fJ per bit "
          f"per stage, {e_dc * ms['f'] * 1e6:.2f} uW; efficiency "
          f"{f'{100 * e_logic / e_dc:.1f} %' if e_ph else 'not measured (--L skips the load step)'} ({time.time() - t0:.0f} s)",
          flush=True)
    res["waves"] = os.path.join(out, "system", "ring.dat")

    # ---- 5. the kit's CMOS shift register at the same data rate
    if a.cmos:
        t0 = time.time()
        fr = ms["f"]
        Tc = 1 / fr
        lines = [f"* {n_stages} x sg13g2_dfrbp_1 shift register", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
                 ".include sg13g2_stdcell.spice", f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vdd}",
                 f"VCK ck 0 PULSE(0 {vdd} {Tc / 2:.6e} {Tc / 200:.6e} {Tc / 200:.6e} {Tc / 2:.6e} {Tc:.6e})",
                 "XCKB clk ck vdda 0 sg13g2_buf_8", "XRB rb vdda vdda 0 sg13g2_buf_1",
                 din_pwl(bits, Tc / 4, Tc, vdd).replace("VDIN din", "VDIN di"), "XDB din di vdda 0 sg13g2_buf_1"]
        prev = "din"
        for k in range(n_stages):
            lines.append(f"XF{k} q{k} qn{k} clk {prev} rb vddd 0 sg13g2_dfrbp_1")
            prev = f"q{k}"
        lines.append(f"XLD ld q{n_stages - 1} vdda 0 sg13g2_buf_1")
        # Run until the whole pattern has come out of the last stage: the energy is taken over the
        # cycles in which every flip-flop carries pattern data (not its initial state), and the
        # register must pass the pattern, as the PFAL chain must.
        tc_stop = (n_stages + len(bits) + 1) * Tc
        lines += [".control", f"tran {Tc / a.steps:.4e} {tc_stop:.6e}", f"wrdata cmos.dat v(q{n_stages - 1}) i(vddd)", "quit",
                  ".endc", ".end"]
        run("\n".join(lines) + "\n", os.path.join(out, "cmos"))
        t, cols = pcglib.read_wrdata(os.path.join(out, "cmos", "cmos.dat"))
        # Bit i is on D from Tc/4 + i Tc and taken by the first edge after it (Tc/2 + i Tc); the
        # last stage shows it one half period after edge n_stages - 1 later.
        got_c, want_c = [], []
        for i, b in enumerate(bits):
            ts = Tc / 2 + (i + n_stages - 1) * Tc + Tc / 2
            j = min(range(len(t)), key=lambda k: abs(t[k] - ts))
            got_c.append(1 if cols[0][j] > vdd / 2 else 0)
            want_c.append(b)
        ok_c = got_c == want_c
        c0, c1 = n_stages * Tc, (n_stages + len(bits)) * Tc
        e_c = pcglib.integrate(t, [-vdd * i for i in cols[1]], c0, c1) / ((c1 - c0) / Tc)
        res["cmos"] = {"f_MHz": fr / 1e6, "E_per_cycle_fJ": e_c * 1e15, "E_per_bit_per_stage_fJ": e_c / n_stages * 1e15,
                       "P_total_uW": e_c * fr * 1e6, "cells": f"{n_stages} x sg13g2_dfrbp_1 (kit netlist)",
                       "pattern_ok": ok_c, "bits_right": sum(g == w for g, w in zip(got_c, want_c)), "bits": len(want_c),
                       "window_cycles": [n_stages, n_stages + len(bits)]}
        print(f"[cmos] pattern {'ok' if ok_c else 'WRONG'} ({res['cmos']['bits_right']}/{len(want_c)} bits)", flush=True)
        print(f"[cmos] {n_stages} x dfrbp_1 at {fr / 1e6:.3f} MHz: {e_c * 1e15:.1f} fJ per cycle = "
              f"{e_c / n_stages * 1e15:.2f} fJ per bit per stage, {e_c * fr * 1e6:.2f} uW ({time.time() - t0:.0f} s)", flush=True)
    return ok and (not a.cmos or res["cmos"]["pattern_ok"])


if __name__ == "__main__":
    sys.exit(main())
