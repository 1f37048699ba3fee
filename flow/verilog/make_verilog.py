#!/usr/bin/env python3
"""Write lib/verilog/etchphase_adiabatic.v: the Verilog view of every etchphase cell.

Each adiabatic logic cell is a phase-clocked latch (see the header written below). Port lists are
read from the hand-written cdl/<cell>.cdl .SUBCKT lines, so the views cannot drift from the
schematics. Path delays come from the characterisation tables lib/char/typ.csv and slow.csv (rows at
10 MHz; min:typ:max = typ:typ:slow); a cell with no row gets a placeholder delay, marked as such.

  make_verilog.py [--root DIR] [--out FILE] [--fault mux2-select-data]

--fault writes a deliberately wrong library (pfal_mux2_x1 with select and data swapped) for the
planted-fault run of flow/verilog/run.sh; it is never the library file.
"""
import argparse
import csv
import os
import sys
import tempfile

# cell -> Y as a Verilog expression of the true rails (valid dual-rail inputs only).
LOGIC = {
    "pfal_buf_x1": "A", "pfal_buf_x2": "A",
    "pfal_inv_x1": "A_N", "pfal_inv_x2": "A_N",   # Y = A_N, i.e. !A
    "pfal_and2_x1": "A & B", "pfal_or2_x1": "A | B", "pfal_xor2_x1": "A ^ B",
    "pfal_mux2_x1": "S ? B : A",
    "ecrl_buf_x1": "A", "n2n2p_buf_x1": "A",
}
PHYSICAL = ["adb_tap", "adb_fill_1", "adb_fill_2", "adb_fill_4", "adb_decap_4", "adb_decap_8"]
SUPPLIES = ("VSS", "VDD")
FREQ_MHZ = 10.0
PLACEHOLDER_NS = 1.0


def ports(root, cell):
    """The .SUBCKT port list of cdl/<cell>.cdl, in order."""
    with open(os.path.join(root, "cdl", cell + ".cdl")) as f:
        for line in f:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
                return w[2:]
    sys.exit(f"make_verilog: no .SUBCKT {cell} in cdl/{cell}.cdl")


def delays(root, corner):
    """cell -> (delay_eh_ns, extractor) at FREQ_MHZ from lib/char/<corner>.csv ({} if absent)."""
    path = os.path.join(root, "lib", "char", corner + ".csv")
    if not os.path.exists(path):
        return {}
    out = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            try:
                if abs(float(row["freq_mhz"]) - FREQ_MHZ) > 1e-9 or row["corner"] != corner:
                    continue
                if float(row.get("load_ff") or 0) != 0:
                    continue   # the heavy-load (drive) rows: not the standard bench
                d = float(row["delay_eh_ns"])
            except (KeyError, ValueError):
                continue   # a failed or empty measurement: the cell falls back to the placeholder
            if not d > 0:
                continue
            prev = out.get(row["cell"])
            if prev and prev[0] != d:   # two different numbers for one point: refuse to pick one
                sys.exit(f"make_verilog: {path}: two delays for {row['cell']} at {FREQ_MHZ} MHz")
            out[row["cell"]] = (d, row.get("extractor", ""))
    return out


def port_header(name, plist):
    """module line: supplies under USE_POWER_PINS, everything else (PC too) always a port."""
    sig = [p for p in plist if p not in SUPPLIES]
    sup = [p for p in plist if p in SUPPLIES]
    # the CDL puts the supplies last; the `ifdef split relies on that to keep the order
    assert plist == sig + sup, (name, plist)
    lines = [f"module {name} ("]
    if sig:
        lines.append("    " + ", ".join(sig))
    lines += ["`ifdef USE_POWER_PINS", ("    , " if sig else "    ") + ", ".join(sup), "`endif", ");"]
    return lines


def logic_cell(name, plist, expr, dly, src):
    ins = [p for p in plist if p not in SUPPLIES + ("Y", "Y_N", "PC")]
    true_ins = [p for p in ins if not p.endswith("_N")]
    assert sorted(ins) == sorted(true_ins + [p + "_N" for p in true_ins]), (name, ins)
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
          f"    (posedge PC => (Y   +: {expr.replace(' ', '')})) = ({dly});",
          f"    (posedge PC => (Y_N -: {expr.replace(' ', '')})) = ({dly});",
          f"    (negedge PC => (Y   +: 1'b0)) = ({dly});",
          f"    (negedge PC => (Y_N +: 1'b0)) = ({dly});",
          "  endspecify", "endmodule", "`endcelldefine", ""]
    return L


def physical_cell(name, plist):
    return [f"// {name}: physical cell, no logic", "`celldefine"] + port_header(name, plist) + [
        "`ifdef USE_POWER_PINS", "  inout  VSS, VDD;", "`endif", "endmodule", "`endcelldefine", ""]


def main():
    ap = argparse.ArgumentParser()
    here = os.path.dirname(os.path.abspath(__file__))
    ap.add_argument("--root", default=os.path.dirname(os.path.dirname(here)))
    ap.add_argument("--out")
    ap.add_argument("--fault", choices=["mux2-select-data"])
    a = ap.parse_args()
    out = a.out or os.path.join(a.root, "lib", "verilog", "etchphase_adiabatic.v")
    typ, slow = delays(a.root, "typ"), delays(a.root, "slow")

    body, placeholders = [], []
    for cell, expr in LOGIC.items():
        if a.fault and cell == "pfal_mux2_x1":
            expr = "A ? B : S"   # PLANTED FAULT: select and data swapped
        if cell in typ:
            t, ext = typ[cell]
            s, sext = slow.get(cell, (t, "not characterised: max = typ"))
            dly = f"{t:.3f}:{t:.3f}:{s:.3f}"
            src = f"delay_eh at {FREQ_MHZ:g} MHz, typ.csv ({ext}) : slow.csv ({sext})"
        else:
            p = PLACEHOLDER_NS
            dly = f"{p:.3f}:{p:.3f}:{p:.3f}"
            src = "PLACEHOLDER (no lib/char/typ.csv row)"
            placeholders.append(cell)
        body += logic_cell(cell, ports(a.root, cell), expr, dly, src)
    for cell in PHYSICAL:
        body += physical_cell(cell, ports(a.root, cell))

    head = [
        "// etchphase_adiabatic.v -- Verilog views of the etchphase adiabatic cell library (IHP SG13G2).",
        "// GENERATED by flow/verilog/make_verilog.py from cdl/*.cdl and lib/char/{typ,slow}.csv: do not edit.",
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
    if placeholders:
        head += ["//",
                 f"// *** PLACEHOLDER DELAYS ({PLACEHOLDER_NS:.3f} ns) for: " + ", ".join(placeholders),
                 "// *** They will come from lib/char/typ.csv and lib/char/slow.csv (column delay_eh_ns,",
                 "// *** written by `etchphase char`, issue 5); rerun flow/verilog/make_verilog.py then."]
    if a.fault:
        head += ["//", f"// *** PLANTED FAULT ({a.fault}): a deliberately wrong library for the test."]
    text = "\n".join(head + ["", "`timescale 1ns/1ps", "`default_nettype none", ""] + body
                     + ["`default_nettype wire", ""])

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(out)), prefix=".tmp-")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)   # readers never see a half-written file
    print(f"make_verilog: wrote {out} ({len(LOGIC)} logic + {len(PHYSICAL)} physical cells, "
          f"{len(placeholders)} with placeholder delays)")


if __name__ == "__main__":
    main()
