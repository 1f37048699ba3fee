#!/usr/bin/env python3
"""OpenSTA check of the CMOS interface cells' Liberty: for each corner, `sta` reads the kit's
sg13g2_stdcell Liberty of that corner together with ours, links flow/liberty/sta_path.v (kit
cells and one of each of our cells) and reports the timing of the paths through every cell.

  check_sta.py [--lib-dir lib/liberty] [--out build/liberty/sta] [--selftest]

Fails (exit 1) when sta prints an error or a warning, a report has no path, or a path misses
one of our cells: the clock path clk_a -> cmos_clkmux2 -> cmos_icg -> dfrbp -> if_sync (setup of
D against PC) and the path pc -> if_sync -> if_sense -> inv -> dfrbp, both max and min, and the
clock-gating check of cmos_icg. --selftest also runs the check on a damaged copy (one closing
brace of the typ file removed) and fails unless that copy fails.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

TCL = """read_liberty {kitlib}
read_liberty {ourlib}
read_verilog {netlist}
link_design sta_path
create_clock -name clk_a -period 10 [get_ports clk_a]
create_clock -name clk_b -period 12 [get_ports clk_b]
create_clock -name pc -period 40 -waveform {{0 20}} [get_ports pc]
create_clock -name sen -period 40 -waveform {{10 30}} [get_ports sense_en]
set_propagated_clock [all_clocks]
set_input_delay 0.5 -clock clk_a [get_ports {{sel en din rst_n}}]
set_output_delay 0.5 -clock clk_a [get_ports dout]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [get_ports dout]
puts "ETCH report clock-path-to-if_sync max"
report_checks -path_delay max -format full_clock_expanded -to [get_pins u_sync/D] -digits 3 -fields {{slew cap}}
puts "ETCH report clock-path-to-if_sync min"
report_checks -path_delay min -format full_clock_expanded -to [get_pins u_sync/D] -digits 3 -fields {{slew cap}}
puts "ETCH report pc-to-ff max"
report_checks -path_delay max -format full_clock_expanded -through [get_pins {{u_sync/Y u_sync/Y_N}}] -through [get_pins u_sense/Q] -to [get_pins u_ff1/D] -digits 3 -fields {{slew cap}}
puts "ETCH report pc-to-ff min"
report_checks -path_delay min -format full_clock_expanded -through [get_pins {{u_sync/Y u_sync/Y_N}}] -through [get_pins u_sense/Q] -to [get_pins u_ff1/D] -digits 3 -fields {{slew cap}}
puts "ETCH report sense-setup max"
report_checks -path_delay max -to [get_pins u_sense/A] -digits 3
puts "ETCH report gating-check max"
report_checks -path_delay max -to [get_pins u_icg/GATE] -digits 3
puts "ETCH end"
"""

# the cells each report must pass through (instance names in the report)
MUST = {
    "clock-path-to-if_sync max": ["u_mux", "u_icg", "u_ff0", "u_sync"],
    "clock-path-to-if_sync min": ["u_mux", "u_icg", "u_ff0", "u_sync"],
    "pc-to-ff max": ["u_sync", "u_sense", "u_inv", "u_ff1"],
    "pc-to-ff min": ["u_sync", "u_sense", "u_inv", "u_ff1"],
    "sense-setup max": ["u_sense"],
    "gating-check max": ["u_icg"],
}


def run(lib_dir, out):
    os.makedirs(out, exist_ok=True)
    errs = []
    summary = []
    for corner, (_, vdd, temp, stem) in C.CORNERS.items():
        tcl = TCL.format(kitlib=os.path.join(C.KIT_LIB_DIR, f"sg13g2_stdcell_{stem}.lib"),
                         ourlib=os.path.join(lib_dir, f"{C.LIBNAME}_{stem}.lib"),
                         netlist=os.path.join(C.ROOT, "flow/liberty/sta_path.v"))
        path = os.path.join(out, f"sta_{corner}.tcl")
        with open(path, "w") as f:
            f.write(tcl)
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", path], capture_output=True, text=True,
                           timeout=300)
        text = p.stdout + p.stderr
        with open(os.path.join(out, f"sta_{corner}.log"), "w") as f:
            f.write(text)
        bad = [l for l in text.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
        if p.returncode != 0 or bad or "ETCH end" not in text:
            errs.append(f"{corner}: sta exit {p.returncode}; " + ("; ".join(bad[:3]) or "script did not finish"))
            continue
        parts = re.split(r"^ETCH report (.*)$", text, flags=re.M)
        reports = {parts[i].strip(): parts[i + 1] for i in range(1, len(parts) - 1, 2)}
        for name, insts in MUST.items():
            r = reports.get(name, "")
            if "No paths found" in r or "slack" not in r:
                errs.append(f"{corner}: {name}: no path")
                continue
            missing = [i for i in insts if not re.search(rf"\b{i}/", r)]
            if missing:
                errs.append(f"{corner}: {name}: path misses {missing}")
            m = re.search(r"(-?\d+\.\d+)\s+slack", r)
            summary.append(f"{corner} {name}: slack {m.group(1)} ns")
    return errs, summary


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib-dir", default=os.path.join(C.ROOT, "lib/liberty"))
    ap.add_argument("--out", default=os.path.join(C.ROOT, "build/liberty/sta"))
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args()
    errs, summary = run(a.lib_dir, a.out)
    for s in summary:
        print(s)
    for e in errs:
        print("ERROR " + e)
    print(f"OpenSTA check: {len(C.CORNERS)} corners, {len(errs)} error(s); reports in {a.out}")
    rc = 1 if errs else 0
    if a.selftest:
        with tempfile.TemporaryDirectory() as d:
            for f in os.listdir(a.lib_dir):
                shutil.copy(os.path.join(a.lib_dir, f), d)
            typ = os.path.join(d, f"{C.LIBNAME}_{C.CORNERS['typ'][3]}.lib")
            text = open(typ).read()
            k = text.index("cell (cmos_icg)")
            k = text.index("}", k)
            with open(typ, "w") as f:
                f.write(text[:k] + text[k + 1:])
            e2, _ = run(d, os.path.join(a.out, "selftest"))
            print(f"selftest: typ Liberty with one '}}' removed: {len(e2)} error(s)" + (f" ({e2[0][:160]})" if e2 else ""))
            if not e2:
                print("ERROR selftest: the damaged Liberty passed")
                rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
