#!/usr/bin/env python3
"""The chain as one system in ngspice: the extracted, routed chain (Magic) with its on-chip
four-phase generator (drivers, clamps, pcg_ref and pcg_start are inside the chain) and four ideal
external inductors; the supply ramps 0 -> VDD in 1 us (no .ic, no uic), the ring starts by itself
(pcg_start), and a pseudo-random pattern enters through if_sync and leaves through if_sense.

  system.py --chain build/chain32 [--corner typ|slow|fast] [--bits 16] [--L H] [--f-mhz 10]
            [--opts conv|half|default] [--start-us 1.6] [--extra-stages K --stage-load FILE] [--out DIR]
            [--pads CHIPDIR] [--esr OHM] [--l-cp F]

Steps (each prints a line with its time):
  1. load: the chain on four ideal trapezoidal power clocks at f (VDD constant, no ring): the
     charge each phase line takes on its rising ramp gives Ce, the energy the four lines take per
     cycle the logic's energy (efficiency's numerator) and Re (Re = Vrms^2 / P, a quarter each).
  2. Eq. (2) of refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt (line 56) with that Ce,
     Re and r_ds from the driver's operating point: the inductance for f. (--L skips 1 and 2.)
  3. the system, one run: VDD ramps 0 -> VDD in 1 us; the ring must start by itself (pcg_start)
     and keep its phases in order; a 7-bit LFSR clocked by PC2 (lfsr_lines) drives DIN, which must
     come out of if_sense N/4 cycles later, bit for bit (the check fails otherwise). Energy from VDD
     (everything: generator, references, start-up cell, interface cells, logic, wells) over the
     last --bits periods, when every stage holds pattern data: per cycle, per bit per stage;
     frequency, phase error, swing (after the ramp and steady), start-up time, efficiency.
--extra-stages K with --stage-load FILE (flow/chain/energy.py writes it from the 8- and 32-stage
load steps): K more stages (K/4 per phase), each represented by the per-stage load of the
extracted chains (Ce_s and Re_s per phase line, in parallel), hung on the phase lines; the energy
per bit per stage is then over N + K stages. The pattern still runs through the N extracted stages.
--opts: simulator options (OPTS below): conv, the ones the figures are taken with; half, reltol and
the maximum time step halved (the convergence check); default, ngspice's own.
--pads CHIPDIR: the test chip's pads on the eight inductor nodes (LX0..3, PC0..3; the chip built by
flow/chip/chip.py in CHIPDIR): on each, the kit's sg13g2_IOPadAnalog (its SPICE netlist,
libs.ref/sg13g2_io/spice: clamps, ESD diodes, secondary protection; IOVDD and the pad ring's VDD on
from the start: 3.3/1.2 V typ, 3.0/1.08 slow, 3.6/1.32 fast) as characterised at its pad pin by
ngspice first (DC current from -0.5 to 2.5 V in 0.05 V steps, the capacitance at 3 MHz as its mean
over the lines' swing: pad_char, pad_load; why not the devices themselves: pad_load), the pad net's wiring inside the io cell and the bond pad (Magic, C
to every other net, taken to ground), and the chip's route from the pad to the chain (the routed
DEF's wire length per layer times the ihp-sg13g2 platform's setRC.tcl capacitance per um). The run
fails if a pad node leaves the table. --esr: each inductor's series resistance;
--l-cp: its parallel (self-)capacitance, C = 1 / ((2 pi SRF)^2 L) for a part with self-resonance SRF.
The energy the pads take from IOVDD (their table's IOVDD current along the waveforms) is reported
apart; it is not in the VDD figures.
Writes OUT/system.json. Exit 1 when the ring does not start or the pattern does not come through.
"""
import argparse
import bisect
import collections
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "pcg"))
import pcglib  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)

import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
PDK_ROOT = pdk.PDK_ROOT
CORNERS = {"typ": ("mos_tt", 1.2, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
RAMP = 1e-6
# Simulator options, chosen by measurement (reports/chain.md, "Simulator options"): reltol and the
# largest time step (a fraction of the period) decide the energy figures; abstol, vntol and chgtol
# sit far below every current, voltage and charge that matters here. "half" halves reltol and the
# maximum step: every figure must move by less than 1 % (flow/chain/energy.py checks it).
OPTS = {
    "default": {"reltol": None, "steps": 500},
    "conv": {"reltol": 1e-4, "steps": 100},
    "half": {"reltol": 5e-5, "steps": 200},
}
ABS = "abstol=1e-14 vntol=1e-7 chgtol=1e-17"


def options_line(o, solver="sparse"):
    # solver: ngspice's linear solver (Sparse 1.3 by default; KLU gave the same chain32 system
    # figures to 0.002 %). It changes no model and no tolerance.
    k = " klu" if solver == "klu" else ""
    if o["reltol"] is None:
        return ".options method=gear" + k
    return f".options method=gear reltol={o['reltol']:g} {ABS}" + k


def run(deck, d, name="deck.sp", timeout=6 * 3600):
    """ngspice -b on deck in folder d (one thread: spiceinit.write). -> seconds (a report only)."""
    os.makedirs(d, exist_ok=True)
    spiceinit.write(d)
    with open(os.path.join(d, name), "w") as f:
        f.write(deck)
    env = pdk.env(OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", name], cwd=d, env=env, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^Error|^\s*Fatal|timestep too small", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {d}: {log[-1500:]}")
    return time.time() - t0


def merge_parallel(text):
    """Identical parallel device instances (same nets, model and parameters: the fingers of one
    drawn device) become one instance with m = their count. Exact: m multiplies the instance;
    only fingers that agree in every parameter (w, l, ad, as, pd, ps) are merged."""
    lines = text.splitlines()
    out, groups, order = [], collections.OrderedDict(), []
    for line in lines:
        w = line.split()
        if line.startswith("X") and len(w) > 6 and w[5].startswith("sg13_") and not any(x.startswith("m=") for x in w[6:]):
            d, g, s, b, model = w[1:6]
            par = dict(x.split("=", 1) for x in w[6:])
            if d > s:  # source and drain are interchangeable: one canonical order
                d, s = s, d
                for a, c in (("ad", "as"), ("pd", "ps")):
                    par[a], par[c] = par.get(c), par.get(a)
            key = (d, g, s, b, model, tuple(sorted((k, v) for k, v in par.items() if v is not None)))
            if key not in groups:
                groups[key] = 0
                out.append(key)
            groups[key] += 1
        else:
            out.append(line)
    res, n = [], 0
    for item in out:
        if isinstance(item, tuple):
            d, g, s, b, model, par = item
            n += 1
            res.append(f"XM{n} {d} {g} {s} {b} {model} " + " ".join(f"{k}={v}" for k, v in par) + f" m={groups[item]}")
        else:
            res.append(item)
    return "\n".join(res), sum(groups.values()), len(groups)


def extracted(chain_dir, name):
    path = os.path.join(chain_dir, "extract", name + ".spice")
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)
    # Parasitics are extracted: the kit model's layout estimate off.
    text = "\n".join(l + " pre_layout=0" if l.startswith("X") and re.search(r" sg13_[lh]v_", l) else l
                     for l in text.splitlines())
    text, n_dev, n_inst = merge_parallel(text)
    ports = None
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
    return text, ports, text.splitlines()[0].lstrip("* "), (n_dev, n_inst)


def din_pwl(bits, t_first, T, vdd, edge=2e-9, low_until=None):
    """DIN: bit i from t_first + i*T on (each edge in 'edge'); 0 before t_first."""
    pts = [(0.0, 0.0), (max(t_first - edge, edge), 0.0), (t_first, vdd * bits[0])]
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


def check_pattern(t, q, bits, starts, T, latency, vdd):
    """DOUT after each capture against DIN delayed by `latency` cycles: returns (ok, got, want)."""
    got, want = [], []
    for i, b in enumerate(bits):
        ts = starts[i] + (latency + 0.9) * T
        if ts > t[-1] - T / 10:
            break
        j = min(bisect.bisect_left(t, ts), len(t) - 1)
        got.append(1 if q[j] > vdd / 2 else 0)
        want.append(b)
    return got == want and len(got) >= 8 and 0 < sum(want) < len(want), got, want


def libs_for(text, section):
    out = [f".lib cornerMOSlv.lib {section}"]
    if "sg13_hv_" in text:
        out.append(f".lib cornerMOShv.lib {section}")
    return out


KIT_IO = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_io")
PLAT = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
# the io library's corners (its Liberty names: typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C, fast_1p32V_3p6V_m40C)
IO_CORNER = {"typ": (3.3, "res_typ", "dio_tt"), "slow": (3.0, "res_wcs", "dio_ss"), "fast": (3.6, "res_bcs", "dio_ff")}
PAD_NETS = [f"lx{k}" for k in range(4)] + [f"pc{k}" for k in range(4)]
MAGICRC = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")


def spice_subckts(path):
    """{name: text} of every .subckt in a SPICE file (lines joined)."""
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    return {m.group(1): m.group(0) for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I)}


def magic_caps(gds, cell, net, d):
    """Total capacitance (F) from `net` to every other net of `cell` (flattened), Magic with the
    kit's magicrc; with net None, every capacitor of the cell (a lone plate: its C to the substrate)."""
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "x.tcl"), "w") as f:
        f.write(f"gds read {gds}\nload {cell}\nflatten xflat\nload xflat\nextract all\next2spice lvs\n"
                "ext2spice cthresh 0\next2spice -o x.spice\nquit -noprompt\n")
    env = pdk.env()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "x.tcl"], cwd=d, env=env,
                       capture_output=True, text=True, timeout=900)
    if p.returncode != 0 or not os.path.isfile(os.path.join(d, "x.spice")):
        raise RuntimeError(f"magic on {cell} failed: {(p.stdout + p.stderr)[-500:]}")
    unit = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
    tot = 0.0
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(-?[\d.eE+-]+)([fpan]?)", open(os.path.join(d, "x.spice")).read(), re.M):
        if net is None or net in (m.group(1), m.group(2)):
            tot += float(m.group(3)) * unit.get(m.group(4), 1.0)
    return tot


def route_caps(chip):
    """{net (lower case): F}: the routed DEF's wire length per layer times the platform's setRC.tcl
    capacitance per um of that layer, for each pad-to-chain net."""
    with open(os.path.join(PLAT, "setRC.tcl")) as f:
        rc = {m.group(1): float(m.group(2)) * 1e-12 for m in
              re.finditer(r"set_layer_rc -layer (\S+) -resistance \S+ -capacitance (\S+)", f.read())}
    with open(os.path.join(chip, "chip_top.def")) as f:
        t = f.read()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", t).group(1))
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", t, re.S | re.M).group(1)
    out = {}
    for n in nets.split(";"):
        w = n.split()
        if len(w) < 2 or w[1].lower() not in PAD_NETS:
            continue
        c = 0.0
        for seg in re.finditer(r"(?:ROUTED|NEW)\s+(\S+)\s+(.*?)(?=\n\s*(?:NEW|\+|;)|$)", n, re.S):
            prev = None
            for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", seg.group(2)):
                if prev:
                    x2 = prev[0] if x == "*" else float(x)
                    y2 = prev[1] if y == "*" else float(y)
                    c += (abs(x2 - prev[0]) + abs(y2 - prev[1])) / units * rc[seg.group(1)]
                    prev = (x2, y2)
                else:
                    prev = (float(x), float(y))
        out[w[1].lower()] = c
    missing = [n for n in PAD_NETS if n not in out]
    if missing:
        raise SystemExit(f"system.py: no route for {missing} in {chip}/chip_top.def")
    return out


# The pad model's table: -0.5 .. 2.5 V. Below about -0.55 V the pad's diodes conduct milliamperes and
# its small-signal "capacitance" turns negative (series resistance with diffusion charge): the lines
# never go there (their swing ends at -0.3 V), and a run whose pad node leaves the table fails.
PAD_V = [round(-0.5 + 0.05 * k, 2) for k in range(61)]
PAD_SWING = (-0.3, 1.45)  # the lines' swing (the chain system without pads: -0.275 .. 1.440 V, typ)


def _interp(x, xs, ys):
    """Linear interpolation in a table (xs rising); the end values outside it."""
    j = bisect.bisect_left(xs, x)
    if j <= 0:
        return ys[0]
    if j >= len(xs):
        return ys[-1]
    return ys[j - 1] + (ys[j] - ys[j - 1]) * (x - xs[j - 1]) / (xs[j] - xs[j - 1])


def pad_char(corner, vdd, out):
    """The kit's sg13g2_IOPadAnalog (its SPICE netlist, libs.ref/sg13g2_io/spice, the kit's device
    models unchanged) at the corner, IOVDD and the ring's VDD on, characterised at its pad pin over
    PAD_V: the DC current into the pad (ESD diodes, clamps, leakage), the current it draws from
    IOVDD, and the small-signal capacitance at 3 MHz (the ring's frequency with the pads). Returns
    ([V], [I_pad A], [I_iovdd A], [C F])."""
    section, _v, temp = CORNERS[corner]
    iovdd, res_lib, dio_lib = IO_CORNER[corner]
    d = os.path.join(out, "pads", "char")
    vl = " ".join(f"{v:g}" for v in PAD_V)
    deck = "\n".join([
        f"* sg13g2_IOPadAnalog at its pad pin ({corner})", f".lib cornerMOShv.lib {section}",
        f".lib cornerRES.lib {res_lib}", f".lib cornerDIO.lib {dio_lib}",
        f".include {os.path.join(KIT_IO, 'spice', 'sg13g2_io.spi')}", ".global sub!", f".temp {temp}",
        "VSUB sub! 0 0", f"VIOVDD iovdd 0 {iovdd}", f"VVDD vdd 0 {vdd}",
        "* pin order of the kit's SPICE subcircuit: vss vdd iovss iovdd pad padres",
        "XP 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog", "VPAD pad 0 DC 0 AC 1",
        ".control", f"foreach v {vl}", "  alter vpad dc = $v", "  op",
        "  let ip = i(vpad)", "  let iio = i(viovdd)", "  echo \"DC $v $&ip $&iio\"", "  ac lin 1 3meg 3meg",
        "  let c = -imag(i(vpad)) / (2 * 3.141592653589793 * 3e6)", "  echo \"AC $v $&c\"", "end", "quit", ".endc", ".end"]) + "\n"
    run(deck, d, name="char.sp", timeout=1800)
    log = open(os.path.join(d, "char.sp.log")).read()
    dc = {round(float(m.group(1)), 2): (-float(m.group(2)), -float(m.group(3)))
          for m in re.finditer(r"^DC (\S+) (\S+) (\S+)$", log, re.M)}
    ac = {round(float(m.group(1)), 2): float(m.group(2)) for m in re.finditer(r"^AC (\S+) (\S+)$", log, re.M)}
    if sorted(dc) != PAD_V or sorted(ac) != PAD_V:
        raise RuntimeError(f"pad characterisation incomplete: {len(dc)} DC and {len(ac)} AC points of {len(PAD_V)}; see {d}")
    return PAD_V, [dc[v][0] for v in PAD_V], [dc[v][1] for v in PAD_V], [ac[v] for v in PAD_V]


def pad_load(chip, corner, vdd, out):
    """The deck lines that hang the chip's analog pads on LX0..3 and PC0..3 (see --pads), and what
    they are made of. Each pad is the kit's netlist as pad_char characterises it: a current source
    I(V) from its table (linear between the points) and its capacitance (below), in parallel with
    the pad net's wiring in the io cell, the bond pad and the route (linear capacitors).
    Why a table and not the kit's devices themselves in the run: with them ngspice stopped
    ("timestep too small") at the first pad node that went below 0 V, about 430 ns into the
    supply ramp (with the antenna diodes' transit time removed, which stopped that, it stopped
    again 5.5 us in, with the ring running): one subcircuit per node, 60 devices each, at 0.05 V
    steps and 3 MHz, holds everything the lines see of the pads at these frequencies (their
    inner time constants are below a nanosecond)."""
    iovdd, res_lib, dio_lib = IO_CORNER[corner]
    V, I, Iio, C = pad_char(corner, vdd, out)
    io_gds = os.path.join(out, "pads", "sg13g2_IOPadAnalog.gds")
    os.makedirs(os.path.dirname(io_gds), exist_ok=True)
    # the io cell alone, as the kit's GDS has it (KLayout writes the cell with its hierarchy)
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    p = subprocess.run([py, "-c", "import sys, klayout.db as db\nly = db.Layout(); ly.read(sys.argv[1])\n"
                        "o = db.SaveLayoutOptions(); o.add_cell(ly.cell('sg13g2_IOPadAnalog').cell_index())\n"
                        "ly.write(sys.argv[2], o)", os.path.join(KIT_IO, "gds", "sg13g2_io.gds"), io_gds],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit(f"system.py: could not write the io cell's GDS: {p.stderr[-300:]}")
    c_cell = magic_caps(io_gds, "sg13g2_IOPadAnalog", "pad", os.path.join(out, "pads", "io"))
    shutil.copyfile(os.path.join(PLAT, "gds", "bondpad_70x70.gds"), os.path.join(out, "pads", "bondpad_70x70.gds"))
    c_bond = magic_caps(os.path.join(out, "pads", "bondpad_70x70.gds"), "bondpad_70x70", None, os.path.join(out, "pads", "bond"))
    c_route = route_caps(chip)
    ipwl = ", ".join(f"{v:g}, {i:.6e}" for v, i in zip(V, I))
    # the devices' capacitance as one value: its mean over the lines' swing (PAD_SWING). A
    # capacitor C='pwl(v(n), ...)' following the table stopped ngspice ("timestep too small" at an
    # LX node, 3.6 us in with the ring running; the same deck with this constant ran through).
    # The constant is off by at most its distance to the table's ends over the swing: typ, 263 fF
    # used, 255..287 fF in the table, 24 fF, under 3 % of a pad node's 856..919 fF (the [pads] line).
    sw = [c for v, c in zip(V, C) if PAD_SWING[0] <= v <= PAD_SWING[1]]
    c_dev = sum(sw) / len(sw)
    lines = ["* the chip's analog pads: sg13g2_IOPadAnalog as characterised (system.py pad_char), wiring, bond pad, route"]
    for n in PAD_NETS:
        lines += [f"BPADI_{n} {n} 0 I=pwl(v({n}), {ipwl})", f"CPADD_{n} {n} 0 {c_dev:.6e}",
                  f"CPADW_{n} {n} 0 {c_cell:.6e}", f"CBOND_{n} {n} 0 {c_bond:.6e}", f"CROUTE_{n} {n} 0 {c_route[n]:.6e}"]
    at = lambda tab, v: tab[V.index(v)]
    info = {"iovdd_V": iovdd, "pad_ring_vdd_V": vdd, "libs": [res_lib, dio_lib],
            "table_V": [V[0], V[-1]], "C_devices_fF": {f"{v:g}": at(C, v) * 1e15 for v in (-0.3, 0.0, 0.6, 1.2, 1.45)},
            "C_devices_used_fF": c_dev * 1e15, "C_devices_swing_fF": [min(sw) * 1e15, max(sw) * 1e15],
            "C_node_total_fF": {n: (c_dev + c_cell + c_bond + c_route[n]) * 1e15 for n in PAD_NETS},
            "I_pad_nA": {f"{v:g}": at(I, v) * 1e9 for v in (-0.3, 0.0, 0.6, 1.2, 1.45)},
            "I_iovdd_nA": {f"{v:g}": at(Iio, v) * 1e9 for v in (-0.3, 0.0, 0.6, 1.2, 1.45)},
            "C_cell_wiring_fF": c_cell * 1e15, "C_bondpad_fF": c_bond * 1e15,
            "C_route_fF": {n: c_route[n] * 1e15 for n in PAD_NETS}, "table": {"V": V, "I_A": I, "I_iovdd_A": Iio, "C_F": C}}
    return lines, info


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--chain", required=True, help="folder of a routed chain (run.py) with extract/")
    ap.add_argument("--f-mhz", type=float, default=10.0)
    ap.add_argument("--corner", default="typ", choices=list(CORNERS))
    ap.add_argument("--bits", type=int, default=16, help="periods of the energy window (after the chain is full)")
    ap.add_argument("--out")
    ap.add_argument("--L", type=float, help="skip steps 1-2 and use this inductance (H)")
    ap.add_argument("--opts", default="conv", choices=list(OPTS))
    ap.add_argument("--extra-stages", type=int, default=0)
    ap.add_argument("--stage-load", help="per-stage load JSON (flow/chain/energy.py) for --extra-stages")
    ap.add_argument("--reltol", type=float, help="override the option set's reltol")
    ap.add_argument("--steps", type=int, help="override the option set's maximum step (T / steps)")
    ap.add_argument("--e24", action="store_true", help="round Eq. (2)'s L to the nearest E24 value (a part that exists)")
    ap.add_argument("--load-from", help="take step 1's waveforms from this earlier load run (same deck, checked)")
    ap.add_argument("--start-us", type=float, default=1.6, help="start-up allowance after the ramp (us; measured up to 1.4 at slow)")
    ap.add_argument("--ramp-us", type=float, default=RAMP * 1e6, help="the supply ramp 0 -> VDD (us)")
    ap.add_argument("--pads", metavar="CHIPDIR", help="the test chip's analog pads on LX0..3 and PC0..3 (flow/chip build folder)")
    ap.add_argument("--esr", type=float, default=0.0, help="series resistance of each inductor (ohm)")
    ap.add_argument("--l-cp", type=float, default=0.0, help="parallel (self-)capacitance of each inductor (F)")
    ap.add_argument("--solver", choices=["sparse", "klu"], default="sparse", help="ngspice's linear solver")
    a = ap.parse_args()
    if a.pads and not os.path.isfile(os.path.join(a.pads, "chip_top.def")):
        print(f"system.py: no chip_top.def in {a.pads} (build the chip: flow/chip/chip.py)", file=sys.stderr)
        return 2
    if a.esr < 0 or a.l_cp < 0 or a.ramp_us <= 0:
        print("system.py: --esr and --l-cp must not be negative, --ramp-us must be positive", file=sys.stderr)
        return 2
    xdir = os.path.join(a.chain, "extract")
    found = sorted(f[:-6] for f in os.listdir(xdir) if re.match(r"chain\d+\.spice$", f)) if os.path.isdir(xdir) else []
    if not found:
        print(f"system.py: no extracted chain in {a.chain}/extract (run flow/extract/extract.py)", file=sys.stderr)
        return 2
    if a.extra_stages and (a.extra_stages % 4 or not a.stage_load):
        print("system.py: --extra-stages needs a multiple of 4 and --stage-load FILE", file=sys.stderr)
        return 2
    name = found[0]
    n_chain = int(name[5:])
    n_stages = n_chain + a.extra_stages
    out = os.path.abspath(a.out or os.path.join(a.chain, "system"))
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    section, vdd, temp = CORNERS[a.corner]
    sub, ports, extractor, (n_dev, n_inst) = extracted(a.chain, name)
    summ = json.load(open(os.path.join(a.chain, "summary.json"))) if os.path.isfile(os.path.join(a.chain, "summary.json")) else {}
    latency = n_chain // 4
    o = OPTS[a.opts] = dict(OPTS[a.opts])
    if a.reltol:
        o["reltol"] = a.reltol
    if a.steps:
        o["steps"] = a.steps
    res = {"chain": name, "stages": n_stages, "extracted_stages": n_chain, "extra_stages": a.extra_stages,
           "corner": a.corner, "extractor": extractor, "opts": dict(o, name=a.opts, abs=ABS),
           "devices": n_dev, "instances_after_merge": n_inst, "driver": summ.get("driver"), "clamp": summ.get("clamp")}
    print(f"[netlist] {name}: {n_dev} devices as {n_inst} instances (identical parallel fingers merged with m); "
          f"{a.extra_stages} represented stages; options {a.opts}: {options_line(o, a.solver)}, "
          f"max step T/{o['steps']}", flush=True)
    inst = "XCH " + " ".join(p.lower() if p not in ("VSS",) else "0" for p in ports) + f" {name}"
    # Floating nets without devices (exported by the extractor as NC_* ports), if any: 1 Tohm to
    # ground for the DC solution.
    extra = [f"RNC{i} {p.lower()} 0 1e12" for i, p in enumerate(p for p in ports if p.startswith("NC_"))]
    if a.extra_stages:
        sl = json.load(open(a.stage_load))
        per = a.extra_stages // 4
        for k in range(4):
            extra += [f"CREP{k} pc{k} 0 {per * sl['Ce_s_F'][k]:.6e}", f"RREP{k} pc{k} 0 {sl['Re_s_ohm'][k] / per:.6e}"]
        res["stage_load"] = sl
    solver = a.solver
    res["opts"]["solver"] = solver
    head = [f"* {name} system bench ({a.corner})"] + libs_for(sub, section) + [f".temp {temp}", options_line(o, solver), sub]
    if a.pads:
        pl, res["pads"] = pad_load(os.path.abspath(a.pads), a.corner, vdd, out)
        extra += pl
        if "cornerMOShv" not in "".join(head):
            head.insert(1, f".lib cornerMOShv.lib {section}")
        pi = res["pads"]
        print(f"[pads] sg13g2_IOPadAnalog on {', '.join(PAD_NETS)} (kit SPICE netlist characterised, IOVDD "
              f"{pi['iovdd_V']} V): devices {pi['C_devices_swing_fF'][0]:.0f}..{pi['C_devices_swing_fF'][1]:.0f} fF over "
              f"{PAD_SWING[0]}..{PAD_SWING[1]} V, {pi['C_devices_used_fF']:.1f} fF used; {pi['I_pad_nA']['-0.3']:.2f} / "
              f"{pi['I_pad_nA']['0.6']:.3f} nA into the pad at -0.3 / 0.6 V; "
              f"wiring in the cell {pi['C_cell_wiring_fF']:.1f} fF, bond pad {pi['C_bondpad_fF']:.1f} fF, route "
              f"{min(pi['C_route_fF'].values()):.0f}..{max(pi['C_route_fF'].values()):.0f} fF; each node "
              f"{min(pi['C_node_total_fF'].values()):.0f}..{max(pi['C_node_total_fF'].values()):.0f} fF", flush=True)
    res["inductor"] = {"esr_ohm": a.esr, "cp_F": a.l_cp}
    res["ramp_us"] = a.ramp_us
    T = 1e-6 / a.f_mhz
    if a.L is None:
        L = load_and_eq2(a, out, head, inst, extra, T, vdd, n_stages, res)
    else:
        L = a.L
        res["L_H"] = L
    ok = ring_and_system(a, out, head, inst, extra, vdd, latency, L, n_stages, res)
    with open(os.path.join(out, "system.json"), "w") as f:
        json.dump(res, f, indent=1)
    return 0 if ok else 1


E24 = [1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0, 3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8,
       7.5, 8.2, 9.1]


def e24(x):
    """The E24 value nearest to x on a log scale."""
    d = math.floor(math.log10(x))
    c = [v * 10 ** e for e in (d - 1, d, d + 1) for v in E24]
    return min(c, key=lambda v: abs(math.log(v / x)))


def load_and_eq2(a, out, head, inst, extra, T, vdd, n_stages, res):
    # ---- 1. load: ideal four-phase trapezoids, every quarter a ramp or a plateau
    t0 = time.time()
    bits = pattern(n_stages // 4 + 12)
    cycles = len(bits) + 2
    o = OPTS[a.opts]
    lines = list(head) + [f"VDD vdd 0 {vdd}"]
    for k in range(4):
        lines.append(f"VPC{k} pc{k} 0 PULSE(0 {vdd} {k * T / 4:.6e} {T / 4:.6e} {T / 4:.6e} {T / 4:.6e} {T:.6e})")
    # DIN changes in the middle of PC3's wait: PC3 rises at 3T/4, so it waits in [T/4, 3T/4)
    lines.append(din_pwl(bits, T / 2 - T / 8, T, vdd))
    lines.append(inst)
    lines += extra
    save = " ".join(f"v(pc{k}) i(vpc{k})" for k in range(4)) + " v(dout) i(vdd)"
    lines += [".control", f"save {save}", f"tran {T / o['steps']:.4e} {cycles * T:.6e} 0 {T / o['steps']:.4e}",
              f"wrdata load.dat {save}", "quit", ".endc", ".end"]
    if a.load_from:  # the same deck's waveforms from an earlier run (its deck must match this one)
        with open(os.path.join(a.load_from, "deck.sp")) as f:
            # the same circuit, sources and options; its time step may be finer than this run's
            same = lambda txt: [l for l in txt.splitlines() if not l.startswith("tran ")]
            if same(f.read()) != same("\n".join(lines)):
                raise SystemExit(f"system.py: {a.load_from}/deck.sp is not this load deck")
        secs = 0.0
        t, cols = pcglib.read_wrdata(os.path.join(a.load_from, "load.dat"))
    else:
        secs = run("\n".join(lines) + "\n", os.path.join(out, "load"))
        t, cols = pcglib.read_wrdata(os.path.join(out, "load", "load.dat"))
    pc, ipc, q, idd = cols[0:8:2], cols[1:8:2], cols[8], cols[9]
    w0, w1 = (cycles - 9) * T, (cycles - 1) * T
    ce, e_ph = [], []
    for k in range(4):
        qs = []
        c = cycles - 9
        while (c + 1) * T <= w1:
            r0 = c * T + k * T / 4
            qs.append(pcglib.integrate(t, [-x for x in ipc[k]], r0, r0 + T / 4))
            c += 1
        ce.append(sum(qs) / len(qs) / vdd)
        e_ph.append(pcglib.integrate(t, [-v * i for v, i in zip(pc[k], ipc[k])], w0, w1) / ((w1 - w0) / T))
    # The lines couple (the four tracks run side by side through every cell), so energy moves
    # from phase to phase every cycle without being dissipated: one line alone can even show a
    # negative energy. Only the four lines' sum is the logic's dissipation; each line's Re is the
    # one that would dissipate a quarter of it.
    re_ = []
    for k in range(4):
        vrms2 = pcglib.integrate(t, [v * v for v in pc[k]], w0, w1) / (w1 - w0)
        re_.append(vrms2 / (sum(e_ph) / 4 / T) if sum(e_ph) > 0 else float("inf"))
    e_vdd = pcglib.integrate(t, [-vdd * i for i in idd], w0, w1) / ((w1 - w0) / T)
    res["load"] = {"f_mhz": a.f_mhz, "Ce_fF": [x * 1e15 for x in ce], "E_phase_fJ": [x * 1e15 for x in e_ph],
                   "Re_Mohm": [x / 1e6 for x in re_], "E_vdd_fJ": e_vdd * 1e15, "sim_s": round(secs, 1)}
    print(f"[load] Ce per phase {', '.join(f'{x * 1e15:.1f}' for x in ce)} fF; the four lines take "
          f"{sum(e_ph) * 1e15:.2f} fJ per cycle, VDD {e_vdd * 1e15:.2f} fJ ({time.time() - t0:.0f} s)", flush=True)

    # ---- 2. Eq. (2)
    drv = "pcg_drv" if res.get("driver") == "lv" else "pcg_drv_hv"
    op = pcglib.drv_op(a.corner, cell=drv)
    rds = op["rds"]
    cm = sum(ce) / 4
    rem = sum(re_) / 4
    f_of = lambda L, C, R: math.sqrt((rds + R) / (R * C * L)) / (2 * math.pi)
    L = (rds + rem) / (rem * cm * (2 * math.pi * a.f_mhz * 1e6) ** 2)
    res["eq2"] = {"driver": drv, "rds_ohm": rds, "Ce_fF": cm * 1e15, "Re_Mohm": rem / 1e6,
                  "f0_1mH_chain_MHz": f_of(1e-3, cm, rem) / 1e6, "f0_1mH_500fF_MHz": f_of(1e-3, 500e-15, 2e6) / 1e6,
                  "L_for_MHz": {str(f): (rds + rem) / (rem * cm * (2 * math.pi * f * 1e6) ** 2) for f in (1, 3, 10)}}
    res["L_eq2_H"] = L
    if a.e24:
        L = e24(L)
    res["L_H"] = L
    print(f"[eq2] {drv}: r_ds {rds:.4g} ohm, Ce {cm * 1e15:.1f} fF, Re {rem / 1e6:.2f} Mohm: L for {a.f_mhz:g} MHz = "
          f"{res['L_eq2_H'] * 1e3:.7g} mH{f'; E24 part {L * 1e3:.4g} mH' if a.e24 else ''}", flush=True)
    return L


def lfsr_lines(vdd):
    """DIN from a 7-bit LFSR (x^7 + x^6 + 1, XNOR feedback: period 127, pseudo-random) in XSPICE
    digital models, clocked by PC2's rising VDD/2 crossing: each bit changes while PC3 waits (PC2
    rises a quarter period before PC3), so the pattern follows the ring whatever its frequency and
    start-up time, in one run. The digital parts and DIN's ideal driver take nothing from VDD."""
    th = vdd / 2
    L = [f"AADC [pc2] [dck] adcb", f".model adcb adc_bridge(in_low={th:.4f} in_high={th:.4f})",
         ".model dffm d_dff(clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 ic=0 rise_delay=1e-10 fall_delay=1e-10)",
         ".model xnm d_xnor(rise_delay=1e-10 fall_delay=1e-10)",
         "AX [lq5 lq6] ld0 xnm"]
    for k in range(7):
        d = "ld0" if k == 0 else f"lq{k - 1}"
        L.append(f"AF{k} {d} dck nul nul lq{k} lqn{k} dffm")
    L += [f"ADAC [lq6] [din] dacb", f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=2e-9 t_fall=2e-9)"]
    return L


def ring_and_system(a, out, head, inst, extra, vdd, latency, L, n_stages, res):
    """One run from the supply ramp: the ring must start by itself and keep its phases in order;
    the LFSR pattern (lfsr_lines) enters if_sync and must leave if_sense `latency` cycles later,
    bit for bit; the energy window is the last --bits periods, every stage then holding pattern
    data."""
    o = OPTS[a.opts]
    T0 = 1e-6 / a.f_mhz
    # The run: the ramp, a start-up allowance, then latency + bits + 4 periods at 0.7 f (the ring
    # runs below the Eq. (2) frequency: measured 0.80 f at 8 stages); checked below.
    ramp = a.ramp_us * 1e-6
    t_start_max = ramp + a.start_us * 1e-6
    tstop = t_start_max + (latency + a.bits + 4) * T0 / 0.7
    save = " ".join(f"v(pc{k})" for k in range(4)) + " i(vdd) v(dout) v(din)"
    lines = list(head) + [f"VDD vdd 0 PWL(0 0 {ramp:.3e} {vdd})",
                          "* no initial condition: the supply ramp and pcg_start start the ring"]
    for k in range(4):
        if a.esr:
            lines += [f"L{k} lx{k} lm{k} {L:.6e}", f"RESR{k} lm{k} pc{k} {a.esr:.6g}"]
        else:
            lines.append(f"L{k} lx{k} pc{k} {L:.6e}")
        if a.l_cp:
            lines.append(f"CLP{k} lx{k} pc{k} {a.l_cp:.6e}")
    lines += lfsr_lines(vdd) + [inst] + extra
    if a.pads:
        save += " " + " ".join(f"v(lx{k})" for k in range(4))
    lines += [".control", f"save {save}", f"tran {T0 / o['steps']:.4e} {tstop:.6e} 0 {T0 / o['steps']:.4e}",
              f"wrdata ring.dat {save}", "quit", ".endc", ".end"]
    t0 = time.time()
    secs = run("\n".join(lines) + "\n", os.path.join(out, "system"))
    t, cols = pcglib.read_wrdata(os.path.join(out, "system", "ring.dat"))
    ms = pcglib.measure(t, cols[:4], [cols[4]], [vdd], vdd, 1e12, nper=a.bits)
    if not ms.get("osc"):
        # a latched ring: every line sits at a rail (or all at the DC point)
        i0 = bisect.bisect_left(t, t[-1] - 2 * T0)
        lv = [sum(v[i0:]) / len(v[i0:]) for v in cols[:4]]
        print(f"[ring] no oscillation: the lines end at {', '.join(f'{x:.2f}' for x in lv)} V (PC0..PC3)", file=sys.stderr)
        res["ring"] = {"osc": False, "levels_V": lv}
        return False
    Tr = 1 / ms["f"]
    tw0, tw1 = ms["window"]
    res["ring"] = {"osc": True, "f_MHz": ms["f"] / 1e6, "t_start_us": ms["t_start"] * 1e6}
    print(f"[ring] f {ms['f'] / 1e6:.3f} MHz, phase error {ms['phase_err']:.1f} deg, order "
          f"{'ok' if ms['order_ok'] else 'WRONG'}, start-up {ms['t_start'] * 1e6:.2f} us from the ramp's start", flush=True)
    if tw0 < ms["t_start"] + (latency + 1) * Tr:
        print(f"[system] the run is too short: the energy window starts at {tw0 * 1e6:.2f} us, before the chain "
              f"is full of pattern data ({(ms['t_start'] + (latency + 1) * Tr) * 1e6:.2f} us); raise --start-us",
              file=sys.stderr)
        res["system"] = {"osc": True, "too_short": True}
        return False
    # Bits: DIN as it stands a quarter period after each PC2 rising crossing (from the start-up on)
    # against DOUT `latency` cycles later.
    din, q = cols[6], cols[5]
    starts = [x for x in pcglib.crossings(t, cols[2], vdd / 2, True) if x > ms["t_start"]]
    bits = []
    for x in starts:
        j = min(bisect.bisect_left(t, x + Tr / 4), len(t) - 1)
        bits.append(1 if din[j] > vdd / 2 else 0)
    ok, got, want = check_pattern(t, q, bits, starts, Tr, latency, vdd)
    ncyc = (tw1 - tw0) * ms["f"]
    e_dc = pcglib.integrate(t, [-vdd * i for i in cols[4]], tw0, tw1) / ncyc
    i0 = bisect.bisect_left(t, ramp)
    e_logic = sum(res["load"]["E_phase_fJ"]) * 1e-15 if "load" in res else float("nan")
    res["system"] = {"f_MHz": ms["f"] / 1e6, "phase_err_deg": ms["phase_err"], "order_ok": ms["order_ok"],
                     "lag_deg": [ms["lag_min"], ms["lag_max"]],
                     "swing_V": [ms["vmin"], ms["vmax"]],
                     "swing_after_ramp_V": [min(min(v[i0:]) for v in cols[:4]), max(max(v[i0:]) for v in cols[:4])],
                     "t_start_us": ms["t_start"] * 1e6, "window_us": [tw0 * 1e6, tw1 * 1e6], "window_cycles": round(ncyc, 2),
                     "E_dc_per_cycle_fJ": e_dc * 1e15, "P_total_uW": e_dc * ms["f"] * 1e6,
                     "E_per_bit_per_stage_fJ": e_dc / n_stages * 1e15,
                     "efficiency": e_logic / e_dc if e_dc > 0 else float("nan"),
                     "pattern_ok": ok, "got": got, "want": want, "ones": sum(want),
                     "bits_right": sum(g == w for g, w in zip(got, want)), "sim_s": round(secs, 1)}
    if a.pads:
        # every pad node stayed inside the pad model's table
        nodes = cols[:4] + cols[7:11]
        lo, hi = min(min(v) for v in nodes), max(max(v) for v in nodes)
        res["system"]["pad_nodes_V"] = [lo, hi]
        tv = res["pads"]["table"]["V"]
        if lo < tv[0] or hi > tv[-1]:
            print(f"[system] a pad node left the pad model's table ({lo:.2f}..{hi:.2f} V outside {tv[0]}..{tv[-1]} V)",
                  file=sys.stderr)
            return False
        # what the pads draw from IOVDD over the same window (their table's IOVDD current)
        tab = res["pads"]["table"]
        iio = lambda v: _interp(v, tab["V"], tab["I_iovdd_A"])
        e_io = sum(pcglib.integrate(t, [res["pads"]["iovdd_V"] * iio(v) for v in node], tw0, tw1) for node in nodes) / ncyc
        res["system"]["E_iovdd_per_cycle_fJ"] = e_io * 1e15
        res["system"]["P_iovdd_uW"] = e_io * ms["f"] * 1e6
    ok = ok and ms["order_ok"]
    print(f"[system] pattern {'ok' if ok else 'WRONG'} ({res['system']['bits_right']}/{len(want)} bits, "
          f"{sum(want)} ones); f {ms['f'] / 1e6:.3f} MHz; {e_dc * 1e15:.1f} fJ per cycle from VDD = "
          f"{e_dc / n_stages * 1e15:.3f} fJ per bit per stage ({n_stages} stages), {e_dc * ms['f'] * 1e6:.2f} uW; "
          f"swing after the ramp {res['system']['swing_after_ramp_V'][0]:.3f}..{res['system']['swing_after_ramp_V'][1]:.3f} V; "
          f"efficiency {f'{100 * e_logic / e_dc:.2f} %' if e_logic == e_logic else 'not measured (--L skips the load step)'} "
          f"({time.time() - t0:.0f} s)", flush=True)
    res["waves"] = os.path.join(out, "system", "ring.dat")
    return ok


if __name__ == "__main__":
    sys.exit(main())
