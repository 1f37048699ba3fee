#!/usr/bin/env python3
"""Checks of the adiabatic cells' Liberty (lib/liberty/etchphase_adiabatic_*.lib):

  regen   adiabatic_lib.py into a fresh folder, every file equal to the committed one
  sta     OpenSTA reads each corner's Liberty with the kit's sg13g2_stdcell and etchphase_cmos
          Liberty of that corner, links flow/liberty/sta_adiabatic.v (if_sync -> a four-phase
          pipeline through every adiabatic logic cell -> if_sense) with one clock per phase
          (adiabatic_lib.four_phase_sdc) and checks, for every adiabatic instance:
            - a setup path launched by its PC's rising edge through Y/Y_N, whose Y delay equals the
              Liberty's cell_rise at the clock transition and the reported load (bilinear, 1 ps),
              slack >= 0 and below one phase (T/4: a larger slack means the capturing phase is two
              or more phases after the launching one, which STA's checks alone cannot see);
            - a hold path launched by its PC's falling edge (recovery), delay equal to cell_fall,
              slack >= 0;
            - a path to its A input (no unconstrained input);
          and paths from if_sync into the pipeline and from the pipeline into if_sense.
  yosys   yosys reads each Liberty (read_liberty -lib) and flow/liberty/yosys_adiabatic.v, which
          instantiates every cell, and `hierarchy -check` passes.

  adiabatic_check.py [--lib-dir lib/liberty] [--out build/liberty_adiabatic/check] [regen] [sta] [yosys]

Exit 1 when a check fails (one line per finding), 0 when all pass.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import adiabatic_lib as AL  # noqa: E402

ROOT = AL.ROOT
sys.path.insert(0, os.path.join(ROOT, "flow"))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)
KIT_LIB_DIR = pdk.path("libs.ref", "sg13g2_stdcell", "lib")
NETLIST = os.path.join(HERE, "sta_adiabatic.v")
YOSYS_NETLIST = os.path.join(HERE, "yosys_adiabatic.v")
# sta_adiabatic.v: instance -> (cell, phase); the stage after each; if_sync u0 on pc0, if_sense
# SENSE after the last stage (on pc3). Every adiabatic logic cell of cdl/functions.json is in it
# (check_coverage).
PIPE = [("u1", "pfal_buf_x1", 1), ("u2", "pfal_buf_x2", 2), ("u3", "pfal_inv_x1", 3), ("u4", "pfal_inv_x2", 0),
        ("u5", "pfal_and2_x1", 1), ("u6", "pfal_or2_x1", 2), ("u7", "pfal_xor2_x1", 3), ("u8", "pfal_mux2_x1", 0),
        ("u9", "ecrl_buf_x1", 1), ("u10", "n2n2p_buf_x1", 2), ("u11", "pfal_buf_x1", 3),
        ("u12", "pfal_maj3_x1", 0), ("u13", "pfal_xor3_x1", 1), ("u14", "pfal_buf_x4", 2), ("u15", "ecrl_buf_x2", 3),
        ("u16", "ecrl_buf_x4", 0), ("u17", "ecrl_inv_x1", 1), ("u18", "ecrl_and2_x1", 2), ("u19", "ecrl_or2_x1", 3),
        ("u20", "ecrl_xor2_x1", 0), ("u21", "ecrl_maj3_x1", 1), ("u22", "ecrl_xor3_x1", 2), ("u23", "pfal_buf_x1", 3)]
SENSE = f"u{len(PIPE) + 1}"
LAST = PIPE[-1][0]


def check_coverage(pipe=None, logic=None):
    """Findings: adiabatic logic cells (cdl/functions.json) that the STA pipeline does not time,
    and pipeline stages off the four-phase order."""
    pipe = PIPE if pipe is None else pipe
    logic = AL.LOGIC if logic is None else logic
    errs = [f"{c}: not in the STA pipeline (flow/liberty/sta_adiabatic.v)" for c in logic
            if c not in {cell for _, cell, _ in pipe}]
    errs += [f"{inst} ({cell}): on pc{ph}, the pipeline's stage {k + 1} must be on pc{(k + 1) % 4}"
             for k, (inst, cell, ph) in enumerate(pipe) if ph != (k + 1) % 4]
    return errs
TOL_NS = 0.001


def lib_name(corner):
    return f"{AL.LIBNAME}_{AL.CORNERS[corner][3]}.lib"


# ---------------------------------------------------------------------------------------------
# the Liberty's own numbers (read back from the text, not from the writer)

def _vals(s):
    return [float(x) for x in re.findall(r"-?[\d.]+(?:e-?\d+)?", s)]


def lib_arcs(text):
    """{cell: {"rise": (i1, i2, rows), "fall": (i1, i2, rows)}} of output Y's PC arcs."""
    out = {}
    for m in re.finditer(r"^  cell \((\w+)\) \{(.*?)^  \}", text, re.S | re.M):
        cell, body = m.group(1), m.group(2)
        pm = re.search(r"pin \(Y\) \{(.*?)\n    \}", body, re.S)
        if not pm:
            continue
        arcs = {}
        for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pm.group(1), re.S):
            t = tm.group(1)
            kind = re.search(r"timing_type : (\w+);", t)
            name = {"rising_edge": ("rise", "cell_rise"), "falling_edge": ("fall", "cell_fall")}.get(
                kind.group(1) if kind else "")
            if not name or 'related_pin : "PC"' not in t:
                continue
            tb = re.search(name[1] + r" \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                           r"\s*values \((.*?)\);", t, re.S)
            rows = [_vals(r) for r in re.findall(r"\"([^\"]*)\"", tb.group(3))]
            arcs[name[0]] = (_vals(tb.group(1)), _vals(tb.group(2)), rows)
        out[cell] = arcs
    return out


def interp(tab, x, y):
    """Bilinear interpolation (linear extrapolation at the edges), as OpenSTA."""
    i1, i2, rows = tab

    def seg(ix, v):
        k = 0
        while k < len(ix) - 2 and v > ix[k + 1]:
            k += 1
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    r0 = rows[a][b] + fb * (rows[a][b + 1] - rows[a][b])
    r1 = rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])
    return r0 + fa * (r1 - r0)


# ---------------------------------------------------------------------------------------------
# OpenSTA

def sta_tcl(lib_dir, corner, f_mhz, offsets):
    stem = AL.CORNERS[corner][3]
    T = 1000.0 / f_mhz
    R = T / 4
    # if_sense (SENSE) takes the last stage's outputs (phase 3) while EN is high: EN rises at the start of
    # pc3's hold and falls in its middle (its setup is against EN falling)
    hold3 = (T * offsets[3] / 360.0 + R) % T
    L = [f"read_liberty {KIT_LIB_DIR}/sg13g2_stdcell_{stem}.lib",
         f"read_liberty {ROOT}/lib/liberty/etchphase_cmos_{stem}.lib",
         f"read_liberty {os.path.join(lib_dir, lib_name(corner))}",
         f"read_verilog {NETLIST}", "link_design sta_adiabatic",
         AL.four_phase_sdc(f_mhz, offsets_deg=offsets).strip(),
         f"create_clock -name sen -period {AL.fmt(T)} -waveform {{{AL.fmt(hold3)} {AL.fmt(hold3 + R / 2)}}} "
         "[get_ports sen]",
         f"set_input_delay {AL.fmt(R / 2)} -clock pc0 -clock_fall [get_ports din]",
         "set_output_delay 0 -clock sen [get_ports dout]", "set_load 0.005 [get_ports dout]"]
    rep = "-format full_clock_expanded -fields {slew cap} -digits 4"
    for k, (inst, _, _) in enumerate(PIPE):
        nxt = PIPE[k + 1][0] if k + 1 < len(PIPE) else SENSE
        thr = f"-through [get_pins {{{inst}/Y {inst}/Y_N}}] -to [get_cells {nxt}]"
        L += [f'puts "ETCH max {inst}"', f"report_checks -path_delay max {thr} {rep}",
              f'puts "ETCH min {inst}"', f"report_checks -path_delay min {thr} {rep}",
              f'puts "ETCH to {inst}"', f"report_checks -path_delay max -to [get_pins {inst}/A] {rep}"]
    L += ['puts "ETCH to sense"', f"report_checks -path_delay max -to [get_pins {SENSE}/A] {rep}",
          'puts "ETCH from u0"', f"report_checks -path_delay max -through [get_pins u0/Y] {rep}",
          'puts "ETCH end"']
    return "\n".join(L) + "\n"


def parse_path(block):
    """-> dict(start, start_edge, end, lines: [(cap, slew, delay, time, pin)], slack) or None."""
    if "No paths found" in block or "slack" not in block:
        return None
    sp = re.search(r"Startpoint: (\S+) \((.*?)\)", block)
    ep = re.search(r"Endpoint: (\S+) \((.*?)\)", block)
    sl = re.search(r"(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block)
    edge = re.search(r"([\d.]+)\s+clock (\S+) \((rise|fall) edge\)", block)
    rows = []
    for line in block.splitlines():
        m = re.match(r"^\s*((?:-?[\d.]+\s+)+)([\^v])\s+(\S+)\s+\((\w+)\)", line)
        if m:
            nums = [float(x) for x in m.group(1).split()]
            rows.append({"nums": nums, "pin": m.group(3), "cell": m.group(4)})
    return {"start": sp.group(1), "start_how": sp.group(2), "end": ep.group(1), "end_how": ep.group(2),
            "slack": float(sl.group(1)), "edge_time": float(edge.group(1)), "clock": edge.group(2),
            "edge": edge.group(3), "rows": rows}


def check_sta_text(text, arcs, f_mhz):
    """Findings (one line each) and a summary {inst: (setup delay, slack, hold delay, slack)}."""
    T = 1000.0 / f_mhz
    R = T / 4
    slew = 0.8 * R
    errs, summary = [], {}
    bad = [l for l in text.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
    errs += [f"sta: {l.strip()}" for l in bad[:5]]
    if "ETCH end" not in text:
        return errs + ["sta: the script did not finish"], summary
    parts = re.split(r"^ETCH (.*)$", text, flags=re.M)
    rep = {parts[i].strip(): parts[i + 1] for i in range(1, len(parts) - 1, 2)}
    for k, (inst, cell, _) in enumerate(PIPE):
        last = k == len(PIPE) - 1
        for kind in ("max", "min"):
            p = parse_path(rep.get(f"{kind} {inst}", ""))
            what = "setup path launched by PC rising" if kind == "max" else "hold path"
            if p is None:
                errs.append(f"{inst} ({cell}): no {what} through Y/Y_N (its PC arc is missing: unconstrained)")
                continue
            # the hold check of an adiabatic input is against the driver's recovery (PC falling);
            # if_sense (after the last stage) checks rising rails only, so its hold path is launched
            # by PC rising
            want_edge = "rising" if kind == "max" or last else "falling"
            if p["start"] != inst or not p["start_how"].startswith(want_edge):
                why = ("the capturing stage samples the driver's recovery" if kind == "max" else
                       "the capturing stage's evaluation does not end before the driver's recovery")
                errs.append(f"{inst} ({cell}): the worst {'setup' if kind == 'max' else 'hold'} path through Y/Y_N "
                            f"starts at {p['start']} ({p['start_how']}), not at {inst}'s PC {want_edge} edge: {why}")
                continue
            out = [r for r in p["rows"] if r["pin"] in (f"{inst}/Y", f"{inst}/Y_N")]
            if not out or len(out[0]["nums"]) < 4:
                errs.append(f"{inst} ({cell}): no {inst}/Y line with cap, slew, delay, time in the {kind} report")
                continue
            cap, _, delay, t = out[0]["nums"][:4]
            arc = arcs.get(cell, {}).get("rise" if want_edge == "rising" else "fall")
            if arc is None:
                errs.append(f"{inst} ({cell}): the Liberty has no PC {want_edge}_edge arc")
                continue
            expect = interp(arc, slew, cap)
            if abs(delay - expect) > TOL_NS or abs(t - (p["edge_time"] + delay)) > TOL_NS:
                errs.append(f"{inst} ({cell}): {kind} path: PC->Y {delay:.4f} ns at {p['edge_time']:.4f} -> {t:.4f}; "
                            f"the Liberty gives {expect:.4f} ns at slew {slew:g} ns, load {cap} pF")
            if p["slack"] < 0:
                errs.append(f"{inst} ({cell}) -> {p['end']}: {'setup' if kind == 'max' else 'hold'} violated, "
                            f"slack {p['slack']:.4f} ns")
            if kind == "max" and p["slack"] >= R and not last:
                errs.append(f"{inst} ({cell}) -> {p['end']}: setup slack {p['slack']:.4f} ns is a phase (T/4 = {R:g} ns) "
                            "or more: the capturing stage is not on the next phase")
            summary.setdefault(inst, {})[kind] = (delay, p["slack"], p["end"])
        q = parse_path(rep.get(f"to {inst}", ""))
        if q is None:
            errs.append(f"{inst}/A ({cell}): unconstrained (no path ends at it)")
    for key, where in (("to sense", f"{LAST} -> if_sense {SENSE}/A"), ("from u0", "if_sync u0 -> u1")):
        q = parse_path(rep.get(key, ""))
        if q is None:
            errs.append(f"{where}: no path")
        else:
            summary[key] = (q["slack"], q["end"])
            if q["slack"] < 0:
                errs.append(f"{where}: slack {q['slack']:.4f} ns (VIOLATED)")
    return errs, summary


def run_sta(lib_dir, corner, f_mhz, out, offsets=(0, 90, 180, 270)):
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, f"sta_{corner}_{AL.fmt(f_mhz)}MHz.tcl")
    with open(path, "w") as f:
        f.write(sta_tcl(lib_dir, corner, f_mhz, offsets))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", path], capture_output=True, text=True, timeout=300)
    text = p.stdout + p.stderr
    with open(path[:-4] + ".log", "w") as f:
        f.write(text)
    libp = os.path.join(lib_dir, lib_name(corner))
    arcs = lib_arcs(open(libp).read()) if os.path.isfile(libp) else {}
    errs, summary = check_sta_text(text, arcs, f_mhz)
    errs = check_coverage() + errs
    if p.returncode != 0:
        errs.insert(0, f"sta exited {p.returncode}")
    return [f"{corner} {AL.fmt(f_mhz)} MHz: {e}" for e in errs], summary


# ---------------------------------------------------------------------------------------------
# yosys

def run_yosys(lib_dir, corner, out, netlist=YOSYS_NETLIST):
    os.makedirs(out, exist_ok=True)
    script = (f"read_liberty -lib {os.path.join(lib_dir, lib_name(corner))}; read_verilog {netlist}; "
              "hierarchy -check -top yosys_adiabatic; stat")
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    text = p.stdout + p.stderr
    with open(os.path.join(out, f"yosys_{corner}.log"), "w") as f:
        f.write(text)
    if p.returncode != 0:
        err = [l for l in text.splitlines() if "ERROR" in l] or text.strip().splitlines()[-1:]
        return [f"{corner}: yosys: {err[0].strip() if err else 'exit ' + str(p.returncode)}"]
    want = set(AL.LOGIC + AL.PHYSICAL)
    got = set(re.findall(r"^\s+1\s+(\w+)$", text, re.M))
    miss = sorted(want - got)
    return [f"{corner}: yosys: stat does not list {miss}"] if miss else []


# ---------------------------------------------------------------------------------------------
# regeneration

def run_regen(lib_dir, out, char_dir=None, etch=None):
    gen = os.path.join(out, "lib")
    if os.path.isdir(gen):
        shutil.rmtree(gen)
    cmd = [sys.executable, os.path.join(HERE, "adiabatic_lib.py"), "--out-dir", gen, "--work", os.path.join(out, "views")]
    if char_dir:
        cmd += ["--char-dir", char_dir]
    if etch:
        cmd += ["--bin", etch]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        return [f"regeneration failed (exit {p.returncode}): {p.stderr.strip()}"]
    errs = []
    for corner in AL.CORNERS:
        a, b = os.path.join(gen, lib_name(corner)), os.path.join(lib_dir, lib_name(corner))
        if not os.path.isfile(b):
            errs.append(f"{b}: missing")
            continue
        ta, tb = open(a).read(), open(b).read()
        if ta != tb:
            la, lb = ta.splitlines(), tb.splitlines()
            k = next((i for i in range(min(len(la), len(lb))) if la[i] != lb[i]), min(len(la), len(lb)))
            errs.append(f"{b}: differs from its regeneration at line {k + 1}")
    return errs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", nargs="*", default=["regen", "sta", "yosys"])
    ap.add_argument("--lib-dir", default=os.path.join(ROOT, "lib", "liberty"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "liberty_adiabatic", "check"))
    a = ap.parse_args()
    errs = []
    for w in a.what:
        t0 = time.time()
        if w == "regen":
            e = run_regen(a.lib_dir, os.path.join(a.out, "regen"))
        elif w == "sta":
            e = []
            for corner in AL.CORNERS:
                for f in ([10, 1] if corner == "typ" else [10]):
                    ee, summary = run_sta(a.lib_dir, corner, f, os.path.join(a.out, "sta"))
                    e += ee
                    print(f"sta {corner} {f} MHz: " + ", ".join(
                        f"{i} {s['max'][0]:.3f}/{s['max'][1]:.3f}" for i, s in summary.items()
                        if isinstance(s, dict) and "max" in s))
        elif w == "yosys":
            e = []
            for corner in AL.CORNERS:
                e += run_yosys(a.lib_dir, corner, os.path.join(a.out, "yosys"))
        else:
            print(f"error: unknown check {w}", file=sys.stderr)
            return 2
        print(f"{w}: {len(e)} finding(s), {time.time() - t0:.1f} s")
        errs += e
    for e in errs:
        print("ERROR " + e)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
