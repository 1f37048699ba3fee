#!/usr/bin/env python3
"""Liberty of the adiabatic cells (pfal_*, ecrl_*, n2n2p_*) and the physical cells (adb_tap,
adb_fill_*, adb_decap_*): lib/liberty/etchphase_adiabatic_{typ_1p20V_25C,slow_1p08V_125C,
fast_1p32V_m40C}.lib, written from the committed tables only (no simulation), byte for byte the
same on every run. The model and every number's source: docs/liberty-adiabatic.md.

  adiabatic_lib.py [--out-dir lib/liberty] [--char-dir lib/char] [--bin target/release/etchphase]
                   [--work build/liberty_adiabatic/views]
  adiabatic_lib.py --sdc F_MHZ        print the four-phase clock set-up for STA (pc0..pc3)

Inputs: lib/char/{typ,slow,fast}.csv (etchphase char: evaluate-to-hold delay, energy per cycle),
lib/char/adiabatic_pins.csv (flow/liberty/adiabatic_bench.py: pin capacitances, the recovery
arc, output transitions, leakage), lib/char/physical.csv (flow/char/dc_physical.py), and the
cells' LEF from `etchphase cell <cell>` (size, pins, directions; drawn into --work).

Exit 2 with one line naming the file/cell/figure on bad or missing input; nothing is written then.
"""
import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIBNAME = "etchphase_adiabatic"
# name: (model section, VDD, temperature, file stem): the kit's and etchphase_cmos's corner names
CORNERS = {
    "typ": ("mos_tt", 1.20, 25, "typ_1p20V_25C"),
    "slow": ("mos_ss", 1.08, 125, "slow_1p08V_125C"),
    "fast": ("mos_ff", 1.32, -40, "fast_1p32V_m40C"),
}
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "verilog"))
import cellfunc  # noqa: E402  (the one truth table: cdl/functions.json)

_FUNCS = cellfunc.load()
LOGIC = list(_FUNCS)
PHYSICAL = ["adb_tap", "adb_fill_1", "adb_fill_2", "adb_fill_4", "adb_decap_4", "adb_decap_8"]
FAMILY_BUF = {"pfal": "pfal_buf_x1", "ecrl": "ecrl_buf_x1", "n2n2p": "n2n2p_buf_x1"}
# Y as a function of the true rails, in Liberty syntax, from cdl/functions.json (Y_N is its complement).
FUNCTION = {c: f.liberty for c, f in _FUNCS.items()}
# Measured: loads on each output rail besides the fan-out-1 cell (lib/char load_ff), frequencies
FREQS = [1, 3, 10]
LOADS_FF = [0, 50]
# Thresholds (fraction of the swing): the evaluate-to-hold delay is PC at 10 % rising to the
# output at 90 % of its hold value (lib/char's delay_eh_ns), the recovery delay PC at 90 % falling
# to the output at 90 % falling; slews 10-90 %.
TH_IN_RISE, TH_OUT_RISE, TH_IN_FALL, TH_OUT_FALL = 10, 90, 90, 90
# Largest allowed difference (ns) between adiabatic_bench's evaluate-to-hold delay and lib/char's
# at the points both measured (the two benches differ only in the drivers of the DUT's inputs).
AGREE_NS = 0.005


class Bad(Exception):
    pass


def ramp_ns(f_mhz):
    """R: the length of one quarter of the period (each ramp and plateau), ns."""
    return 1000.0 / f_mhz / 4


def pc_slew(f_mhz):
    """PC's 10-90 % transition: 0.8 R."""
    return 0.8 * ramp_ns(f_mhz)


def fmt(v):
    if abs(v) < 5e-12:
        return "0"
    s = f"{v:.6g}"
    if "e" in s:
        s = f"{v:.12f}".rstrip("0").rstrip(".")
    return s


def idx(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


# ---------------------------------------------------------------------------------------------
# inputs

def read_csv(path):
    if not os.path.isfile(path):
        raise Bad(f"{path}: missing")
    with open(path) as f:
        return list(csv.DictReader(f))


def num(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise Bad(f"{path}: {row.get('cell', '?')}: bad or missing {key} {row.get(key)!r}") from None


def char_tables(char_dir):
    """{corner: {cell: {(f, load): row}}} from lib/char/<corner>.csv, and the extractor strings."""
    out, extractors = {}, set()
    for corner in CORNERS:
        path = os.path.join(char_dir, corner + ".csv")
        t = {}
        for r in read_csv(path):
            key = (int(num(r, "freq_mhz", path)), int(num(r, "load_ff", path)))
            t.setdefault(r["cell"], {})[key] = {k: num(r, k, path) for k in ("delay_eh_ns", "energy_fj")}
            extractors.add(r.get("extractor", ""))
        for cell in LOGIC:
            need = [(f, 0) for f in FREQS] + [(max(FREQS), LOADS_FF[-1])]
            for k in need:
                if k not in t.get(cell, {}):
                    raise Bad(f"{path}: {cell}: no row at {k[0]} MHz, load {k[1]} fF")
        out[corner] = t
    return out, sorted(extractors)


def bench_tables(path):
    """{corner: {cell: {"pt": {(f, load): {what: value}}, "cap": {(what, pin): [values]}, "leak": {state: pW}}}}"""
    out = {}
    for r in read_csv(path):
        c = out.setdefault(r["corner"], {}).setdefault(r["cell"], {"pt": {}, "cap": {}, "leak": {}})
        v = num(r, "value", path)
        if r["what"] == "leakage":
            c["leak"][r["pin"]] = v
            continue
        key = (int(num(r, "freq_mhz", path)), int(num(r, "load_ff", path)))
        if r["what"].startswith("cap_"):
            c["cap"].setdefault((r["what"], r["pin"]), {})[key] = v
        else:
            c["pt"].setdefault(key, {})[r["what"]] = v
    for corner in CORNERS:
        for cell in LOGIC:
            c = out.get(corner, {}).get(cell)
            if not c:
                raise Bad(f"{path}: no rows for {cell} at {corner} (run flow/liberty/adiabatic_bench.py)")
            for f in FREQS:
                for load in LOADS_FF:
                    for what in ("delay_eh", "rise_transition", "delay_recover", "fall_transition"):
                        if what not in c["pt"].get((f, load), {}):
                            raise Bad(f"{path}: {cell} {corner}: no {what} at {f} MHz, {load} fF")
            if "!PC" not in c["leak"] or len(c["leak"]) < 3:
                raise Bad(f"{path}: {cell} {corner}: leakage states missing")
    return out


def physical_table(path):
    out = {}
    for r in read_csv(path):
        out.setdefault(r["corner"], {})[r["cell"]] = (num(r, "leakage_pa", path), num(r, "cap_vdd_vss_ff", path))
    for corner in CORNERS:
        for cell in PHYSICAL:
            if cell not in out.get(corner, {}):
                raise Bad(f"{path}: no row for {cell} at {corner}")
    return out


def cell_views(etch, work):
    """Draw each cell with etchphase into work (made anew) -> {cell: {"w","h","pins": {name: (dir, use)}}}."""
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    if not os.access(etch, os.X_OK):
        raise Bad(f"{etch}: no etchphase binary (cargo build --release --locked)")
    views = {}
    for cell in LOGIC + PHYSICAL:
        p = subprocess.run([etch, "cell", cell, "--out", work], capture_output=True, text=True)
        if p.returncode != 0 or not os.path.isfile(os.path.join(work, cell + ".lef")):
            raise Bad(f"etchphase cell {cell} failed: {(p.stderr.strip().splitlines() or ['no LEF written'])[-1]}")
        lef = open(os.path.join(work, cell + ".lef")).read()
        m = re.search(rf"MACRO {cell}\b(.*?)END {cell}\b", lef, re.S)
        if not m:
            raise Bad(f"{work}/{cell}.lef: no MACRO {cell}")
        body = m.group(1)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        pins = {}
        for pm in re.finditer(r"PIN (\S+)(.*?)END \1\b", body, re.S):
            d = re.search(r"DIRECTION (\w+)", pm.group(2))
            u = re.search(r"USE (\w+)", pm.group(2))
            pins[pm.group(1)] = (d.group(1) if d else "INOUT", u.group(1) if u else "SIGNAL")
        views[cell] = {"w": float(size.group(1)), "h": float(size.group(2)), "pins": pins}
    return views


# ---------------------------------------------------------------------------------------------
# the model

def inputs_of(pins):
    """Dual-rail input pins in LEF order: A, A_N, B, B_N, ..."""
    return [p for p, (d, u) in pins.items() if d == "INPUT" and u == "SIGNAL"]


def check_pins(cell, pins):
    # PC is USE POWER in the LEF (it carries the cell's supply current; docs/liberty-adiabatic.md)
    need = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "PC": ("INOUT", "POWER"),
            "Y": ("OUTPUT", "SIGNAL"), "Y_N": ("OUTPUT", "SIGNAL")}
    for p, du in need.items():
        if p not in pins:
            raise Bad(f"{cell}: LEF has no pin {p}")
        if pins[p] != du:
            raise Bad(f"{cell}: LEF pin {p} is DIRECTION {pins[p][0]} USE {pins[p][1]}, expected {du[0]} {du[1]}")
    ins = inputs_of(pins)
    trues = [p for p in ins if not p.endswith("_N")]
    if not trues or sorted(ins) != sorted(trues + [p + "_N" for p in trues]):
        raise Bad(f"{cell}: LEF inputs {ins} are not dual-rail pairs")
    used = set(re.findall(r"[A-Z]\w*", FUNCTION[cell]))
    if not used <= set(trues):
        raise Bad(f"{cell}: function {FUNCTION[cell]} uses pins not in the LEF {sorted(used - set(trues))}")
    extra = set(pins) - set(need) - set(ins)
    if extra:
        raise Bad(f"{cell}: LEF pins not modelled: {sorted(extra)}")
    return ins


def cell_model(cell, corner, ch, be, views):
    """Every number of one logic cell at one corner, with the index vectors."""
    fam_buf = FAMILY_BUF[cell.split("_")[0]]
    b = be[corner][cell]
    bb = be[corner][fam_buf]
    c = ch[corner][cell]
    slews = [pc_slew(f) for f in sorted(FREQS, reverse=True)]        # ascending slew
    fr = sorted(FREQS, reverse=True)
    # total output capacitance of the measured points: the fan-out-1 cell's input rail (its mean
    # rise capacitance of A and A_N, pF) + load_ff
    def mean_cap(be_cell, what, pin):
        vals = list(be_cell["cap"][(what, pin)].values())
        return sum(vals) / len(vals)
    c_fo = (mean_cap(bb, "cap_rise", "A") + mean_cap(bb, "cap_rise", "A_N")) / 2 / 1000
    loads = [c_fo + l / 1000 for l in LOADS_FF]
    # evaluate-to-hold delay: lib/char where it has the point; else lib/char at the same
    # frequency without load + the bench's measured load increment at that frequency
    rise, src = [], []
    for f in fr:
        row = []
        for l in LOADS_FF:
            if (f, l) in c:
                row.append(c[(f, l)]["delay_eh_ns"])
                d_b = b["pt"][(f, l)]["delay_eh"]
                if abs(d_b - c[(f, l)]["delay_eh_ns"]) > AGREE_NS:
                    raise Bad(f"{cell} {corner} {f} MHz {l} fF: adiabatic_pins.csv delay_eh {d_b:.4f} ns differs "
                              f"from {corner}.csv {c[(f, l)]['delay_eh_ns']:.4f} ns by more than {AGREE_NS} ns")
            else:
                inc = b["pt"][(f, l)]["delay_eh"] - b["pt"][(f, 0)]["delay_eh"]
                row.append(c[(f, 0)]["delay_eh_ns"] + inc)
                src.append(f"{f} MHz {l} fF")
        rise.append(row)
    tab = lambda what: [[b["pt"][(f, l)][what] for l in LOADS_FF] for f in fr]
    energy = [c[(f, 0)]["energy_fj"] / 1000 for f in fr]      # pJ per cycle at fan-out 1
    caps = {}
    for p in inputs_of(views[cell]["pins"]):
        r = list(b["cap"][("cap_rise", p)].values())
        fl = list(b["cap"][("cap_fall", p)].values())
        caps[p] = ([x / 1000 for x in r], [x / 1000 for x in fl])
    pc = [x / 1000 for k, x in b["cap"][("cap_rise", "PC")].items() if k[1] == 0]
    hold_states = {k: v for k, v in b["leak"].items() if k != "!PC"}
    leak_mean = 0.5 * (sum(hold_states.values()) / len(hold_states) + b["leak"]["!PC"])
    return {"slews": slews, "loads": loads, "rise": rise, "derived": src, "rise_tr": tab("rise_transition"),
            "fall": tab("delay_recover"), "fall_tr": tab("fall_transition"), "energy": energy, "caps": caps,
            "pc_cap": pc, "leak": b["leak"], "leak_mean": leak_mean,
            "setup": [s / 8 for s in slews], "hold": [9 * s / 8 for s in slews], "c_fo": c_fo, "fo_cell": fam_buf}


def table(ind, name, tmpl, i1, values, i2=None):
    out = [f"{name} ({tmpl}) {{", f"  index_1 ({idx(i1)});"]
    if i2 is not None:
        out.append(f"  index_2 ({idx(i2)});")
        out.append("  values ( \\")
        out += [f"    {idx(r)}{', ' if k < len(values) - 1 else ''}\\" for k, r in enumerate(values)]
    else:
        out += ["  values ( \\", f"    {idx(values)} \\"]
    out += ["  );", "}"]
    return [ind + l for l in out]


def logic_cell(cell, m, view, vdd):
    ins = inputs_of(view["pins"])
    area = view["w"] * view["h"]
    b = "  "
    L = [f"cell ({cell}) {{",
         b + f"area : {fmt(round(area, 4))};",
         b + f'cell_footprint : "{cell}";',
         b + "dont_use : true;"]
    L += [b + "/* A dual-rail adiabatic cell clocked by its power-clock phase PC: the inputs are sampled",
          b + "   as PC rises (evaluate), Y/Y_N are launched by that edge and held while PC is high, and",
          b + "   both return to 0 as PC falls (recovery). docs/liberty-adiabatic.md. */"]
    L += [b + "pg_pin (VDD) {", b + "  pg_type : primary_power;", b + '  voltage_name : "VDD";', b + "}",
          b + "pg_pin (VSS) {", b + "  pg_type : primary_ground;", b + '  voltage_name : "VSS";', b + "}"]
    L.append(b + f"cell_leakage_power : {fmt(m['leak_mean'])};")
    for state in ["!PC"] + sorted(k for k in m["leak"] if k != "!PC"):
        when = "!PC" if state == "!PC" else "PC&" + state
        L += [b + "leakage_power () {", b + f"  value : {fmt(m['leak'][state])};", b + f'  when : "{when}";',
              b + '  related_pg_pin : "VDD";', b + "}"]
    L += [b + 'ff (IQ, IQN) {', b + '  clocked_on : "PC";', b + f'  next_state : "{FUNCTION[cell]}";', b + "}"]
    # PC: the clock pin
    p = b + "  "
    pcr = m["pc_cap"]
    L += [b + "pin (PC) {", p + 'direction : "input";', p + "clock : true;",
          p + 'related_power_pin : "VDD";', p + 'related_ground_pin : "VSS";',
          p + f"max_transition : {fmt(m['slews'][-1])};",
          p + f"/* charge PC delivers over its rising ramp / VDD, fan-out 1, 1 to 10 MHz: {fmt(min(pcr))} to "
              f"{fmt(max(pcr))} pF */",
          p + f"capacitance : {fmt(sum(pcr) / len(pcr))};",
          p + "internal_power () {", p + '  related_pg_pin : "VDD";']
    L += table(p + "  ", "rise_power", "ADB_PC_ENERGY", m["slews"], m["energy"])
    L += table(p + "  ", "fall_power", "ADB_PC_ENERGY", m["slews"], [0.0] * len(m["slews"]))
    L += [p + "}", b + "}"]
    for pin in ins:
        r, f = m["caps"][pin]
        rc, fc = sum(r) / len(r), sum(f) / len(f)
        L += [b + f"pin ({pin}) {{", p + 'direction : "input";', p + 'related_power_pin : "VDD";',
              p + 'related_ground_pin : "VSS";', p + f"max_transition : {fmt(m['slews'][-1])};",
              p + f"capacitance : {fmt((rc + fc) / 2)};", p + f"rise_capacitance : {fmt(rc)};",
              p + f"rise_capacitance_range ({fmt(min(r))}, {fmt(max(r))});", p + f"fall_capacitance : {fmt(fc)};",
              p + f"fall_capacitance_range ({fmt(min(f))}, {fmt(max(f))});"]
        for ttype, vals in (("setup_rising", m["setup"]), ("hold_rising", m["hold"])):
            L += [p + "timing () {", p + '  related_pin : "PC";', p + f"  timing_type : {ttype};"]
            L += table(p + "  ", "rise_constraint", "ADB_CONSTRAINT", m["slews"], vals)
            L += table(p + "  ", "fall_constraint", "ADB_CONSTRAINT", m["slews"], vals)
            L.append(p + "}")
        L.append(b + "}")
    for out, fn in (("Y", "IQ"), ("Y_N", "IQN")):
        L += [b + f"pin ({out}) {{", p + 'direction : "output";', p + f'function : "{fn}";',
              p + 'related_power_pin : "VDD";', p + 'related_ground_pin : "VSS";',
              p + f"max_capacitance : {fmt(m['loads'][-1])};",
              p + "timing () {", p + '  related_pin : "PC";', p + "  timing_type : rising_edge;"]
        L += table(p + "  ", "cell_rise", "ADB_DELAY", m["slews"], m["rise"], m["loads"])
        L += table(p + "  ", "rise_transition", "ADB_DELAY", m["slews"], m["rise_tr"], m["loads"])
        L += [p + "}", p + "timing () {", p + '  related_pin : "PC";', p + "  timing_type : falling_edge;"]
        L += table(p + "  ", "cell_fall", "ADB_DELAY", m["slews"], m["fall"], m["loads"])
        L += table(p + "  ", "fall_transition", "ADB_DELAY", m["slews"], m["fall_tr"], m["loads"])
        L += [p + "}", b + "}"]
    L.append("}")
    return L


def physical_cell(cell, view, leak_pa, cap_ff, vdd):
    b = "  "
    kind = cell.split("_")[1]
    L = [f"cell ({cell}) {{", b + f"area : {fmt(round(view['w'] * view['h'], 4))};",
         b + f'cell_footprint : "adb_{kind}";', b + f"cell_leakage_power : {fmt(leak_pa * vdd)};",
         b + "dont_touch : true;", b + "dont_use : true;"]
    if kind == "decap":
        L.append(b + "is_decap_cell : true;")
    elif kind == "fill":
        L.append(b + "is_filler_cell : true;")
    L.append(b + f"/* physical only ({'well and substrate tie' if kind == 'tap' else kind}); capacitance VDD-VSS "
                 f"{cap_ff:.2f} fF, leakage {leak_pa:.3f} pA at {vdd:.2f} V (lib/char/physical.csv) */")
    L += [b + "pg_pin (VDD) {", b + "  pg_type : primary_power;", b + '  voltage_name : "VDD";', b + "}",
          b + "pg_pin (VSS) {", b + "  pg_type : primary_ground;", b + '  voltage_name : "VSS";', b + "}", "}"]
    return L


HEADER = """/*
 {name}: the adiabatic (PFAL, ECRL, 2N-2N2P) and physical cells of etchphase, double-height cells
 on AdbSite (0.48 x 7.56 um) beside the kit's sg13g2_stdcell rows, IHP SG13G2 open PDK.
 Written by flow/liberty/adiabatic_lib.py; do not edit. Model and sources: docs/liberty-adiabatic.md.
 Corner: {section}, {vdd} V, {temp} C. Netlists: {extractor}.
 Each logic cell is clocked by its power-clock phase PC (pin PC: clock, not a pg_pin): rising_edge
 PC -> Y, Y_N (evaluate-to-hold delay, lib/char/{corner}.csv), falling_edge PC -> Y, Y_N (recovery),
 inputs setup/hold against PC rising. Thresholds: PC 10 % rising to output 90 %, PC 90 % falling
 to output 90 % falling; slews 10-90 %; index_1 is PC's 10-90 % transition = 0.8 x T/4 at
 1, 3, 10 MHz; index_2 the total output capacitance (the fan-out-1 cell {fo} + 0 or 50 fF).
 Energy per cycle at fan-out 1 is PC's internal rise_power (pJ); leakage in pW.
*/
"""


def library(corner, models, views, phys, extractors):
    section, vdd, temp, stem = CORNERS[corner]
    name = f"{LIBNAME}_{stem}"
    m0 = models["pfal_buf_x1"]
    fos = sorted({f"{m['fo_cell']} {m['c_fo'] * 1000:.3f} fF" for m in models.values()})
    L = [HEADER.format(name=name, section=section, vdd=f"{vdd:.2f}", temp=temp, corner=corner,
                       extractor="; ".join(extractors), fo=", ".join(fos))]
    L.append(f"library ({name}) {{")
    i = "  "
    L += [i + x for x in [
        f'comment : "etchphase adiabatic and physical cells; {section} {vdd:.2f} V {temp} C; from lib/char";',
        'revision : "1";',
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        f"default_max_transition : {fmt(m0['slews'][-1])};",
        f"input_threshold_pct_rise : {TH_IN_RISE};",
        f"output_threshold_pct_rise : {TH_OUT_RISE};",
        f"input_threshold_pct_fall : {TH_IN_FALL};",
        f"output_threshold_pct_fall : {TH_OUT_FALL};",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_rise : 10;",
        "slew_upper_threshold_pct_rise : 90;",
        "slew_lower_threshold_pct_fall : 10;",
        "slew_upper_threshold_pct_fall : 90;",
        "nom_process : 1;",
        f"nom_temperature : {temp};",
        f"nom_voltage : {vdd};",
        f"voltage_map (VDD, {vdd});",
        "voltage_map (VSS, 0);",
        f"operating_conditions ({name}) {{",
        "  process : 1;",
        f"  temperature : {temp};",
        f"  voltage : {vdd};",
        "}",
        f"default_operating_conditions : {name};",
        "lu_table_template (ADB_DELAY) {",
        "  variable_1 : input_net_transition;",
        "  variable_2 : total_output_net_capacitance;",
        f"  index_1 ({idx(m0['slews'])});",
        f"  index_2 ({idx(m0['loads'])});",
        "}",
        "lu_table_template (ADB_CONSTRAINT) {",
        "  variable_1 : related_pin_transition;",
        f"  index_1 ({idx(m0['slews'])});",
        "}",
        "power_lut_template (ADB_PC_ENERGY) {",
        "  variable_1 : input_transition_time;",
        f"  index_1 ({idx(m0['slews'])});",
        "}",
    ]]
    for cell in LOGIC:
        L += [i + x for x in logic_cell(cell, models[cell], views[cell], vdd)]
    for cell in PHYSICAL:
        leak, cap = phys[corner][cell]
        L += [i + x for x in physical_cell(cell, views[cell], leak, cap, vdd)]
    L.append("}")
    return "\n".join(L) + "\n"


def build(char_dir, etch, work):
    ch, extractors = char_tables(char_dir)
    be = bench_tables(os.path.join(char_dir, "adiabatic_pins.csv"))
    phys = physical_table(os.path.join(char_dir, "physical.csv"))
    views = cell_views(etch, work)
    for cell in LOGIC:
        check_pins(cell, views[cell]["pins"])
    for cell in PHYSICAL:
        if set(views[cell]["pins"]) != {"VDD", "VSS"}:
            raise Bad(f"{cell}: LEF pins {sorted(views[cell]['pins'])}, expected VDD and VSS only")
    out = {}
    for corner in CORNERS:
        models = {cell: cell_model(cell, corner, ch, be, views) for cell in LOGIC}
        out[f"{LIBNAME}_{CORNERS[corner][3]}.lib"] = library(corner, models, views, phys, extractors)
    return out


def four_phase_sdc(f_mhz, pc_ports=("pc0", "pc1", "pc2", "pc3"), offsets_deg=(0, 90, 180, 270)):
    """SDC for a four-phase design at f_mhz: one clock per phase, period T, the rising edge at PC's
    10 % point (ramp start + 0.1 R) and the falling edge at its 90 % point on the way down
    (fall start + 0.1 R), phase k offset by offsets_deg[k]; the clock transition 0.8 R (10-90 %)."""
    T = 1000.0 / f_mhz
    R = T / 4
    lines = []
    for port, deg in zip(pc_ports, offsets_deg):
        start = T * deg / 360.0
        rise = start + 0.1 * R
        fall = rise + 2 * R
        lines.append(f"create_clock -name {port} -period {fmt(T)} -waveform {{{fmt(rise)} {fmt(fall)}}} "
                     f"[get_ports {port}]")
    lines.append(f"set_clock_transition {fmt(0.8 * R)} [get_clocks {{{' '.join(pc_ports)}}}]")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out-dir", default=os.path.join(ROOT, "lib", "liberty"))
    ap.add_argument("--char-dir", default=os.path.join(ROOT, "lib", "char"))
    ap.add_argument("--bin", default=os.path.join(ROOT, "target", "release", "etchphase"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "liberty_adiabatic", "views"))
    ap.add_argument("--sdc", type=float, metavar="F_MHZ")
    a = ap.parse_args()
    if a.sdc:
        sys.stdout.write(four_phase_sdc(a.sdc))
        return 0
    try:
        files = build(a.char_dir, a.bin, a.work)
    except Bad as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    os.makedirs(a.out_dir, exist_ok=True)
    for name, text in files.items():
        path = os.path.join(a.out_dir, name)
        with open(path + ".tmp", "w") as f:
            f.write(text)
        os.replace(path + ".tmp", path)
        print(f"{path}: {text.count(chr(10))} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
