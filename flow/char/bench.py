"""Characterisation benches for the adiabatic cells and, for comparison, the kit's CMOS cells.

The standardised set-up (refs/jain_sinusoidal-power-clock-pfal.txt, Section 4.1, line 110): ideal
sources drive a first stage of real cells, which drives a second stage of real cells, which drives
the cell under test (DUT); the DUT drives a stated load of real cells. Nothing ideal touches the DUT.

Adiabatic bench (four-phase trapezoidal power clocks, period T, each quarter a ramp or a plateau):
    PCk rises during [kT/4, kT/4 + T/4], holds for T/4, falls for T/4, waits for T/4.
    ideal dual-rail levels -> stage 1 (PC0) -> stage 2 (PC1) -> DUT (PC2) -> 2 loads (PC3)
Stages and loads are the DUT family's x1 buffer. The DUT alone sits on PC2 and on its own well
supply VDDD, so the energy it takes is what sources VPC2 and VDDD deliver, net of the charge it gives
back to PC2 (an integral of v*i over whole cycles is exactly that).

Input data: the ideal levels change once per cycle, during PC0's wait, walking through every input
combination (a binary count), so 8 measured cycles cover every combination of up to three inputs.
"""

import os
import re
import sys

CORNERS = {
    # name: (model section, supply V, temperature C)
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
    "sf": ("mos_sf", 1.20, 25),
    "fs": ("mos_fs", 1.20, 25),
}
FREQS_MHZ = [1, 3, 10]
SETTLE = 3      # cycles before measuring (pipeline fill)
MEASURE = 8     # measured cycles: 2^3 input combinations
LOADS = 1       # fan-out of the DUT: one real cell of its family on its output pair

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "verilog"))
import cellfunc  # noqa: E402  (the cells' logic functions)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location)

# Families: the x1 buffer each family's benches use as drivers and loads.
FAMILY_BUF = {"pfal": "pfal_buf_x1", "ecrl": "ecrl_buf_x1", "n2n2p": "n2n2p_buf_x1"}


def post_layout(text):
    """An extracted netlist for the kit's MOS models: they add an estimate of layout parasitics
    unless pre_layout=0, and the extraction carries the real ones, so turn the estimate off."""
    return "\n".join(l + " pre_layout=0" if l.startswith("X") and " sg13_lv_" in l else l for l in text.splitlines())


def per_corner(corners, run):
    """run(corner) for every corner, each in a thread of its own (each starts its own ngspice
    session): -> ({corner: result}, [error lines naming the corner])."""
    import threading
    results, errors = {}, []

    def worker(corner):
        try:
            results[corner] = run(corner)
        except Exception as e:  # a failed session is reported with its corner
            errors.append(f"{corner}: {e}")

    threads = [threading.Thread(target=worker, args=(c,)) for c in corners]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    return results, errors


def family(cell):
    return cell.split("_")[0]


def cdl_ports(text, name):
    """Ports of .SUBCKT name in a CDL/SPICE text (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            return [p for p in w[2:] if "=" not in p]
    raise KeyError(f"no .SUBCKT {name}")


def cdl_to_ngspice(text):
    """The kit's MOS models are subcircuits in ngspice: CDL 'MN1 d g s b sg13_lv_nmos m=1 w=..'
    becomes 'XMN1 d g s b sg13_lv_nmos w=.. l=.. m=1' (ng is a layout property, dropped)."""
    out = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s[0] in "Mm":
            w = s.split()
            params = [p for p in w[6:] if not p.lower().startswith("ng=")]
            out.append(f"X{w[0]} {' '.join(w[1:6])} {' '.join(params)}")
        else:
            out.append(s)
    return "\n".join(out)


def cell_inputs(ports):
    """Dual-rail input pairs of a cell: [('A','A_N'), ...] in port order."""
    return [(p, p + "_N") for p in ports if p + "_N" in ports and p not in ("Y",)]


def expected(cell, values):
    """Truth of Y for a dict of input values, from the cell's one function (cdl/functions.json, read
    by flow/verilog/cellfunc.py, which the Verilog models are generated from too)."""
    return cellfunc.function(cell, ROOT)(values)


def pattern(n_inputs, cycles):
    """Input values per cycle: a binary count through every combination."""
    return [[(c >> i) & 1 for i in range(n_inputs)] for c in range(cycles)]


def pc_source(k, vdd, T):
    d = k * T / 4
    r = T / 4
    return f"VPC{k} pc{k} 0 PULSE(0 {vdd} {d:.6e} {r:.6e} {r:.6e} {r:.6e} {T:.6e})"


def pwl_levels(name, node, bits, vdd, T, invert=False):
    """An ideal level that changes at 7T/8 of each cycle (PC0's wait), edges of T/200."""
    e = T / 200
    pts = []
    prev = None
    for c, bit in enumerate(bits):
        v = vdd * (1 - bit if invert else bit)
        t = (c - 1) * T + 7 * T / 8 if c > 0 else 0.0
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts += [(t, prev), (t + e, v)]
        prev = v
    body = " ".join(f"{t:.6e} {v}" for t, v in pts)
    return f"V{name} {node} 0 PWL({body})"


HEAVY_LOAD_FF = 50  # the drive bench: this much more capacitance on each output rail

# Simulator tolerances and the largest time step (a fraction of the period T). "conv" is what the
# tables are made with; "half" halves reltol and the step: the convergence check (every figure
# moves by under 1 %; test_char_reproduces_table). "default" is ngspice's own reltol 1e-3, abstol
# 1e-12, vntol 1e-6, chgtol 1e-14: kept to show what the check catches (pfal_buf_x1 at 1 MHz typ
# 1.8 % above "half", measured 2026-12-16; "conv" within 0.12 % of reltol 5e-5 and T/4000 for
# pfal_buf_x1, pfal_xor3_x1, ecrl_buf_x1 at 1 and 10 MHz).
TOLERANCES = {
    "conv": ("reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18", 800),
    "half": ("reltol=5e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18", 1600),
    "default": ("", 800),
}


def adiabatic_deck(cell, netlists, corner, f_mhz, wr_path, load_ff=0, tol="conv"):
    """A complete ngspice deck for one cell at one corner and frequency (tolerances: TOLERANCES).

    netlists: {cell name: subcircuit text}; must hold the DUT and the family's buffer.
    Returns (deck text, info dict) where info says what the columns of wr_path are."""
    section, vdd, temp = CORNERS[corner]
    T = 1e-6 / f_mhz
    buf = FAMILY_BUF[family(cell)]
    ports = cdl_ports(netlists[cell], cell)
    pairs = cell_inputs(ports)
    cycles = SETTLE + MEASURE
    bits = pattern(len(pairs), cycles)
    lines = [f"* etchphase characterisation: {cell} at {corner} ({section}, {vdd} V, {temp} C), {f_mhz} MHz",
             f".lib cornerMOSlv.lib {section}", f".temp {temp}",
             f".options savecurrents=0 {TOLERANCES[tol][0]}".rstrip()]
    for name in sorted({cell, buf}):
        lines.append(netlists[name])
    lines.append(f"VDDA vdda 0 {vdd}")
    lines.append(f"VDDD vddd 0 {vdd}")
    for k in range(4):
        lines.append(pc_source(k, vdd, T))
    bports = cdl_ports(netlists[buf], buf)

    def inst(name, sub, subports, conn, tracks="pct"):
        # Extracted netlists carry the well (VNW), the substrate (VSUB) and the four phase tracks
        # (PCT0..3) as ports: the well on the cell's VDD, the substrate on ground, and each track on
        # its phase, as they are in a row.
        full = dict(conn, VNW=conn["VDD"], VSUB="0", **{f"PCT{k}": f"{tracks}{k}" for k in range(4)})
        return f"X{name} " + " ".join(full[p] for p in subports) + f" {sub}"

    # The phase tracks of every cell are the row's clock distribution, not a cell: they run on copies of
    # the four clocks (VPCTk), so the track-to-track coupling inside the cell (energy handed between
    # phases, not dissipated) is charged to none of the cells' clocks, the DUT's PC2 least of all.
    for k in range(4):
        lines.append(pc_source(k, vdd, T).replace(f"VPC{k} pc{k}", f"VPCT{k} pct{k}", 1))

    conn = {}
    for i, (p, pn) in enumerate(pairs):
        col = [b[i] for b in bits]
        lines.append(pwl_levels(f"I{p}", f"i_{p}", col, vdd, T))
        lines.append(pwl_levels(f"I{pn}", f"i_{pn}", col, vdd, T, invert=True))
        s1 = {"A": f"i_{p}", "A_N": f"i_{pn}", "Y": f"s1_{p}", "Y_N": f"s1_{pn}", "PC": "pc0", "VSS": "0", "VDD": "vdda"}
        s2 = {"A": f"s1_{p}", "A_N": f"s1_{pn}", "Y": f"d_{p}", "Y_N": f"d_{pn}", "PC": "pc1", "VSS": "0", "VDD": "vdda"}
        lines.append(inst(f"S1_{p}", buf, bports, s1))
        lines.append(inst(f"S2_{p}", buf, bports, s2))
        conn[p], conn[pn] = f"d_{p}", f"d_{pn}"
    conn.update({"Y": "y", "Y_N": "yn", "PC": "pc2", "VSS": "0", "VDD": "vddd"})
    lines.append(inst("DUT", cell, ports, conn, tracks="pct"))
    for j in range(LOADS):
        lc = {"A": "y", "A_N": "yn", "Y": f"l{j}", "Y_N": f"l{j}n", "PC": "pc3", "VSS": "0", "VDD": "vdda"}
        lines.append(inst(f"L{j}", buf, bports, lc))
    if load_ff:
        lines.append(f"CLY y 0 {load_ff}f")
        lines.append(f"CLYN yn 0 {load_ff}f")
    step = T / TOLERANCES[tol][1]
    lines.append(f".tran {step:.4e} {cycles * T:.6e}")
    lines.append(".end")
    info = {"cell": cell, "corner": corner, "vdd": vdd, "f_mhz": f_mhz, "T": T, "inputs": [p for p, _ in pairs],
            "bits": bits, "columns": ["pc2", "y", "yn", "p_dut"], "load_ff": load_ff}
    return "\n".join(lines) + "\n", info


def control_lines(deck_path, wr_path):
    """What the per-corner session does with one deck: load, run, write, unload."""
    return [f"source {deck_path}", "run",
            "let p_dut = -v(pc2)*i(vpc2) - v(vddd)*i(vddd)",
            f"wrdata {wr_path} v(pc2) v(y) v(yn) p_dut", "remcirc"]


# ---- the kit's CMOS cells in the same bench style, for reports/vs-kit.md
KIT_SPICE = "sg13g2_stdcell.spice"  # found on the kit's .spiceinit sourcepath (libs.ref/.../spice)
# Adiabatic cell -> (kit cell, kit input pins in the order of the adiabatic cell's inputs, output)
KIT_NEAREST = {
    "pfal_buf_x1": [("sg13g2_buf_1", ["A"], "X")],
    "pfal_inv_x1": [("sg13g2_inv_1", ["A"], "Y")],
    "pfal_and2_x1": [("sg13g2_and2_1", ["A", "B"], "X"), ("sg13g2_nand2_1", ["A", "B"], "Y")],
    "pfal_or2_x1": [("sg13g2_or2_1", ["A", "B"], "X"), ("sg13g2_nor2_1", ["A", "B"], "Y")],
    "pfal_xor2_x1": [("sg13g2_xor2_1", ["A", "B"], "X"), ("sg13g2_xnor2_1", ["A", "B"], "Y")],
    "pfal_mux2_x1": [("sg13g2_mux2_1", ["A0", "A1", "S"], "X")],
}


def kit_deck(kit_cell, pins, out_pin, n_inputs, corner, f_mhz):
    """A kit CMOS cell in the same style: ideal levels changing once per cycle -> sg13g2_buf_1 ->
    sg13g2_buf_1 -> DUT -> one sg13g2_buf_1 input as load. The DUT alone is on VDDD."""
    section, vdd, temp = CORNERS[corner]
    T = 1e-6 / f_mhz
    cycles = SETTLE + MEASURE
    bits = pattern(n_inputs, cycles)
    lines = [f"* etchphase kit comparison: {kit_cell} at {corner}, {f_mhz} MHz",
             f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".include {KIT_SPICE}",
             f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vdd}"]
    dut = {}
    for i, p in enumerate(pins):
        col = [b[i] for b in bits]
        lines.append(pwl_levels(f"I{i}", f"i{i}", col, vdd, T))
        lines.append(f"XS1_{i} s1_{i} i{i} vdda 0 sg13g2_buf_1")
        lines.append(f"XS2_{i} d{i} s1_{i} vdda 0 sg13g2_buf_1")
        dut[p] = f"d{i}"
    with open(pdk.path("libs.ref", "sg13g2_stdcell", "spice", KIT_SPICE)) as f:
        ports = cdl_ports(f.read(), kit_cell)
    dut.update({out_pin: "y", "VDD": "vddd", "VSS": "0"})
    lines.append("XDUT " + " ".join(dut[p] for p in ports) + f" {kit_cell}")
    lines.append("XL0 l0 y vdda 0 sg13g2_buf_1")
    lines.append(f".tran {T / 800:.4e} {cycles * T:.6e}")
    lines.append(".end")
    info = {"cell": kit_cell, "corner": corner, "vdd": vdd, "f_mhz": f_mhz, "T": T, "bits": bits}
    return "\n".join(lines) + "\n", info


def kit_control_lines(deck_path, wr_path):
    return [f"source {deck_path}", "run", "let p_dut = -v(vddd)*i(vddd)", f"wrdata {wr_path} v(y) p_dut", "remcirc"]
