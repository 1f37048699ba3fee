#!/usr/bin/env python3
"""Write lib/verilog/etchphase_adiabatic.v: the Verilog view of every etchphase cell.

Each adiabatic logic cell is a phase-clocked latch (see the header written below). Its function
is the cell's one expression in cdl/functions.json (flow/verilog/cellfunc.py); port lists are read
from the hand-written cdl/<cell>.cdl .SUBCKT lines (and must carry exactly the function's inputs),
so the views cannot drift from the schematics. Path delays come from the characterisation tables
lib/char/typ.csv and slow.csv (rows at 10 MHz, standard load; min:typ:max = typ:typ:slow). A missing
table, row or column, or a value that is not a positive number (nan, empty), is an error: one line
naming the cell, the column and the file, exit 2, and nothing written.

  make_verilog.py [--root DIR] [--out FILE] [--tb-include FILE] [--fault mux2-select-data]

--tb-include also writes the testbench's cell set (flow/verilog/tb_adiabatic.v includes it): every
logic cell instantiated and its expected Y per input combination, from cdl/functions.json.
--fault writes a deliberately wrong library (pfal_mux2_x1 with select and data swapped) for the
planted-fault runs (flow/verilog/run.sh, the extracted-function check); it is never the library file.
"""
import argparse
import csv
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellfunc  # noqa: E402  (cdl/functions.json: each logic cell's function, written once)

PHYSICAL = ["adb_tap", "adb_fill_1", "adb_fill_2", "adb_fill_4", "adb_decap_4", "adb_decap_8"]
SUPPLIES = ("VSS", "VDD")
FREQ_MHZ = 10.0
TB_INPUTS = ("A", "B", "S")   # the testbench drives these (bit 0, 1, 2 of its input vector)
TB_THIRD = ("S", "C")         # a cell's third input (select or carry) takes bit 2, the S drive


class Bad(Exception):
    """Bad input: one line, exit 2."""


def ports(root, cell):
    """The .SUBCKT port list of cdl/<cell>.cdl, in order."""
    path = os.path.join(root, "cdl", cell + ".cdl")
    try:
        with open(path) as f:
            for line in f:
                w = line.split()
                if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
                    return w[2:]
    except OSError as e:
        raise Bad(f"{cell}: cannot read {path}: {e.strerror}") from None
    raise Bad(f"{cell}: no .SUBCKT {cell} in {path}")


def number(path, cell, row, col):
    """A column of a table row as a positive number, or Bad naming cell, column and file."""
    v = row.get(col)
    if v is None:
        raise Bad(f"{cell}: no column {col} in {path}")
    try:
        x = float(v)
    except ValueError:
        x = float("nan")
    if not x > 0 and not (col == "load_ff" and x == 0):
        raise Bad(f"{cell}: {col} is {v.strip() or 'empty'!r} in {path} (a positive number is needed)")
    return x


def delays(root, corner, cells):
    """cell -> (delay_eh_ns, extractor) at FREQ_MHZ, standard load, from lib/char/<corner>.csv:
    every cell must have exactly one such row with a positive delay."""
    path = os.path.join(root, "lib", "char", corner + ".csv")
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise Bad(f"{cells[0]}: cannot read {path} for delay_eh_ns: {e.strerror}") from None
    out = {}
    for row in rows:
        cell = row.get("cell")
        if cell not in cells:
            continue
        if row.get("corner") != corner:
            raise Bad(f"{cell}: corner is {row.get('corner')!r} in {path} (expected {corner})")
        if abs(number(path, cell, row, "freq_mhz") - FREQ_MHZ) > 1e-9 or number(path, cell, row, "load_ff") != 0:
            continue   # other frequencies, and the heavy-load (drive) rows: not the standard bench
        d = number(path, cell, row, "delay_eh_ns")
        if cell in out:   # two numbers for one point: refuse to pick one
            raise Bad(f"{cell}: two delay_eh_ns rows at {FREQ_MHZ:g} MHz in {path}")
        out[cell] = (d, (row.get("extractor") or "").strip() or "extractor not stated")
    for cell in cells:
        if cell not in out:
            raise Bad(f"{cell}: no delay_eh_ns row at {FREQ_MHZ:g} MHz, load 0 in {path}")
    return out


def port_header(name, plist):
    """module line: supplies under USE_POWER_PINS, everything else (PC too) always a port."""
    sig = [p for p in plist if p not in SUPPLIES]
    sup = [p for p in plist if p in SUPPLIES]
    # the CDL puts the supplies last; the `ifdef split relies on that to keep the order
    if plist != sig + sup:
        raise Bad(f"{name}: cdl/{name}.cdl must list the supplies {', '.join(SUPPLIES)} last")
    lines = [f"module {name} ("]
    if sig:
        lines.append("    " + ", ".join(sig))
    lines += ["`ifdef USE_POWER_PINS", ("    , " if sig else "    ") + ", ".join(sup), "`endif", ");"]
    return lines


def true_inputs(name, plist, fn):
    """The cell's input ports (every one a dual-rail pair) and its true rails, which must be exactly
    the inputs of its function."""
    ins = [p for p in plist if p not in SUPPLIES + ("Y", "Y_N", "PC")]
    true_ins = [p for p in ins if not p.endswith("_N")]
    if sorted(ins) != sorted(true_ins + [p + "_N" for p in true_ins]):
        raise Bad(f"{name}: cdl/{name}.cdl inputs {' '.join(ins)} are not dual-rail pairs")
    if sorted(true_ins) != fn.inputs:
        raise Bad(f"{name}: {cellfunc.SOURCE} function {fn.expr!r} uses inputs {', '.join(fn.inputs)}, "
                  f"cdl/{name}.cdl has {', '.join(sorted(true_ins))}")
    return ins, true_ins


def logic_cell(name, plist, ins, true_ins, expr, dly, src):
    valid = " & ".join(f"({p} ^ {p}_N)" for p in true_ins)
    L = [f"// {name}: Y = {expr}, Y_N = !Y. Delays: {src}", "`celldefine"] + port_header(name, plist)
    L += [f"  input  {', '.join(ins)};", "  input  PC;", "  output Y, Y_N;",
          "`ifdef USE_POWER_PINS", "  inout  VSS, VDD;",
          "  wire   pwr_ok = (VDD === 1'b1) && (VSS === 1'b0);",
          "`else", "  wire   pwr_ok = 1'b1;", "`endif",
          "  reg    y_r, yn_r;",
          "  assign Y = y_r;", "  assign Y_N = yn_r;",
          "  // both rails at 0: the wait phase before the first evaluation",
          "  initial begin y_r = 1'b0; yn_r = 1'b0; end",
          "  // evaluate: inputs sampled as PC starts to rise; a pair not 01/10, PC going to X or no",
          "  // supply -> both X (posedge also fires on 0->X, hence the PC check)",
          "  always @(posedge PC)",
          f"    if (PC === 1'b1 && pwr_ok && ({valid}) === 1'b1) begin",
          f"      y_r  = {expr};", "      yn_r = !y_r;",
          "    end else begin", "      y_r  = 1'bx;", "      yn_r = 1'bx;", "    end",
          "  // recover: the high rail gives its charge back to PC; both rails return to 0 (X if PC is)",
          "  always @(negedge PC) begin y_r = (PC === 1'b0) ? 1'b0 : 1'bx; yn_r = y_r; end",
          "  specify",
          # Y_N's path carries no polarity operator: yosys lexes `-:` as an indexed part-select
          # and rejects the file (issue 11); simulators ignore path polarity anyway.
          f"    (posedge PC => (Y   +: {expr.replace(' ', '')})) = ({dly});",
          f"    (posedge PC => (Y_N : {expr.replace(' ', '')})) = ({dly});",
          f"    (negedge PC => (Y   +: 1'b0)) = ({dly});",
          f"    (negedge PC => (Y_N +: 1'b0)) = ({dly});",
          "  endspecify", "endmodule", "`endcelldefine", ""]
    return L


def physical_cell(name, plist):
    return [f"// {name}: physical cell, no logic", "`celldefine"] + port_header(name, plist) + [
        "`ifdef USE_POWER_PINS", "  inout  VSS, VDD;", "`endif", "endmodule", "`endcelldefine", ""]


def tb_include(cells, funcs, root):
    """The testbench's cell set: every logic cell instantiated by the CELLS macro (cell i drives
    OY[i], OYN[i]) and f(i, {S, B, A}), its expected Y from the cell's function. A cell's third
    input (S or C) is driven by the S source, bit 2."""
    L = ["// GENERATED by flow/verilog/make_verilog.py --tb-include from cdl/functions.json and cdl/*.cdl:",
         "// the logic cells of tb_adiabatic.v and their expected outputs. Do not edit.",
         f"localparam integer NCELL = {len(cells)};",
         "`define CELLS(SET, A0, A0N, B0, B0N, S0, S0N, PCX, OY, OYN) \\"]
    drive = {"A": ("A0", "A0N"), "B": ("B0", "B0N"), "S": ("S0", "S0N"), "C": ("S0", "S0N")}
    for i, cell in enumerate(cells):
        fn = funcs[cell]
        _, true_ins = true_inputs(cell, ports(root, cell), fn)
        extra = [p for p in true_ins if p not in ("A", "B") + TB_THIRD]
        if extra or "A" not in true_ins or all(p in true_ins for p in TB_THIRD):
            raise Bad(f"{cell}: the testbench drives inputs A (always), B and one of S, C; "
                      f"the cell has {', '.join(true_ins)}")
        conn = "".join(f".{p}({drive[p][0]}), .{p}_N({drive[p][1]}), " for p in true_ins)
        L.append(f"  {cell} SET``{i} ({conn}.Y(OY[{i}]), .Y_N(OYN[{i}]), .PC(PCX) `PWR);"
                 + (" \\" if i < len(cells) - 1 else ""))
    L += ["", "function automatic logic f(input integer ci, input [2:0] v);   // v = {S, B, A}",
          "  reg [7:0] tt;   // tt[v]: Y for input combination v", "  case (ci)"]
    for i, cell in enumerate(cells):
        fn = funcs[cell]
        tt = "".join(str(fn({p: (v >> min(k, 2)) & 1 for k, p in enumerate(TB_INPUTS + TB_THIRD[1:])}))
                     for v in reversed(range(8)))
        L.append(f"    {i}: tt = 8'b{tt};   // {cell}: Y = {fn.expr}")
    L += ["    default: tt = 8'bx;", "  endcase", "  f = tt[v];", "endfunction", ""]
    return "\n".join(L)


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix=".tmp-")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)   # readers never see a half-written file


def library(root, fault):
    """The library text; Bad on any missing or unusable input."""
    funcs = cellfunc.load(root)
    cells = list(funcs)
    typ, slow = delays(root, "typ", cells), delays(root, "slow", cells)
    body = []
    for cell in cells:
        expr = funcs[cell].expr
        if fault and cell == "pfal_mux2_x1":
            expr = "A ? B : S"   # PLANTED FAULT: select and data swapped
        plist = ports(root, cell)
        ins, true_ins = true_inputs(cell, plist, funcs[cell])
        (t, ext), (s, sext) = typ[cell], slow[cell]
        dly = f"{t:.3f}:{t:.3f}:{s:.3f}"
        src = f"delay_eh at {FREQ_MHZ:g} MHz, typ.csv ({ext}) : slow.csv ({sext})"
        body += logic_cell(cell, plist, ins, true_ins, expr, dly, src)
    for cell in PHYSICAL:
        body += physical_cell(cell, ports(root, cell))

    head = [
        "// etchphase_adiabatic.v -- Verilog views of the etchphase adiabatic cell library (IHP SG13G2).",
        "// GENERATED by flow/verilog/make_verilog.py from cdl/functions.json, cdl/*.cdl and",
        "// lib/char/{typ,slow}.csv: do not edit.",
        "//",
        "// Each logic cell is a phase-clocked latch on its power clock PC, taken digitally as PC = 1 from the",
        "// start of its rising ramp through its hold phase and 0 from the start of its falling ramp through",
        "// its wait phase. On posedge PC the dual-rail inputs are sampled (in a four-phase pipeline the",
        "// previous stage is then in its hold phase) and Y = f, Y_N = !f appear after the evaluate-to-hold",
        "// delay; both hold while PC = 1; on negedge PC both return to 0 and wait. An input pair that is",
        "// not a valid dual-rail pair (00 or 11) at evaluation makes both outputs X.",
        "// Supplies VSS, VDD are ports only under `define USE_POWER_PINS; PC is always a port.",
        "// Path delays (ns) min:typ:max = typ:typ:slow, delay_eh_ns at "
        f"{FREQ_MHZ:g} MHz; the recovery (negedge) delay",
        "// uses the same number (the falling ramp mirrors the rising one; the tables have no recovery column).",
        "// Icarus: compile with -gspecify to apply them, and -Ttyp/-Tmax to pick the corner.",
    ]
    if fault:
        head += ["//", f"// *** PLANTED FAULT ({fault}): a deliberately wrong library for the test."]
    text = "\n".join(head + ["", "`timescale 1ns/1ps", "`default_nettype none", ""] + body
                     + ["`default_nettype wire", ""])
    return text, funcs


def main():
    ap = argparse.ArgumentParser()
    here = os.path.dirname(os.path.abspath(__file__))
    ap.add_argument("--root", default=os.path.dirname(os.path.dirname(here)))
    ap.add_argument("--out")
    ap.add_argument("--tb-include", help="also write the testbench's cell set here")
    ap.add_argument("--fault", choices=["mux2-select-data"])
    a = ap.parse_args()
    out = a.out or os.path.join(a.root, "lib", "verilog", "etchphase_adiabatic.v")
    try:
        text, funcs = library(a.root, a.fault)
        tb = tb_include(list(funcs), funcs, a.root) if a.tb_include else None
    except (Bad, cellfunc.FunctionError) as e:
        print(f"make_verilog: {e}", file=sys.stderr)
        return 2
    write_atomic(out, text)
    if tb is not None:
        write_atomic(a.tb_include, tb)
    print(f"make_verilog: wrote {out} ({len(funcs)} logic + {len(PHYSICAL)} physical cells)"
          + (f" and {a.tb_include}" if tb is not None else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
