"""The Verilog model's side of the extracted-function check (flow/char/char.py --functional).

The characterisation bench (flow/char/bench.py adiabatic_deck) drives each cell from ideal
dual-rail levels through two stages of its family's x1 buffer (PC0, PC1) into the cell under test
(PC2), which drives one buffer (PC3); the levels change once per cycle, during PC0's wait (7T/8), and
the cell's outputs are sampled in the middle of its hold phase (7T/8 of each cycle). The testbench
written here builds the same pipeline out of the Verilog models (lib/verilog/etchphase_adiabatic.v,
or a planted-fault copy), applies the same input streams on the same four phases, and samples Y and
Y_N at the same instants: one two-character value ("10", "01", "00", "11", "xx", ...) per cell and
cycle, to be compared cycle by cycle with what ngspice sampled.

  model_outputs(model, runs, period_ns, delays, workdir) -> {key: [Y Y_N per cycle]}
  run_icarus(model, tb_text, workdir, delays) -> the testbench's output (also used by the CMOS cells'
  check, flow/liberty/check_function.py, with its own testbench)
runs: [{"key", "cell", "buf", "inputs": [true input names], "bits": [[0/1 per input] per cycle]}].
delays: "typ" or "max" (the model's min:typ:max corner, iverilog -T; run_icarus also "min").
Errors: ModelRunError, one line.
"""
import os
import subprocess


class ModelRunError(RuntimeError):
    pass


def testbench(runs, period_ns):
    T = float(period_ns)
    off = T   # one period of all-low clocks first: the model's and ngspice's start state alike
    ncyc = max(len(r["bits"]) for r in runs)
    L = ["`timescale 1ns/1ps", "`default_nettype none", "module tb_stream;",
         "  reg [3:0] pc = 4'b0;", "  integer c;"]
    for k in range(4):
        L.append(f"  initial begin #({off + k * T / 4:.4f}); "
                 f"forever begin pc[{k}] = 1'b1; #({T / 2:.4f}); pc[{k}] = 1'b0; #({T / 2:.4f}); end end")
    for i, r in enumerate(runs):
        n = len(r["inputs"])
        L.append(f"  // {r['key']}: {r['cell']}, drivers and load {r['buf']}")
        L.append(f"  reg [{n - 1}:0] src{i};")
        L.append(f"  wire y{i}, yn{i}, ly{i}, lyn{i};")
        dut = []
        for j, p in enumerate(r["inputs"]):
            L.append(f"  wire s1_{i}_{p}, s1n_{i}_{p}, d_{i}_{p}, dn_{i}_{p};")
            L.append(f"  {r['buf']} u_s1_{i}_{p} (.A(src{i}[{j}]), .A_N(~src{i}[{j}]), "
                     f".Y(s1_{i}_{p}), .Y_N(s1n_{i}_{p}), .PC(pc[0]));")
            L.append(f"  {r['buf']} u_s2_{i}_{p} (.A(s1_{i}_{p}), .A_N(s1n_{i}_{p}), "
                     f".Y(d_{i}_{p}), .Y_N(dn_{i}_{p}), .PC(pc[1]));")
            dut.append(f".{p}(d_{i}_{p}), .{p}_N(dn_{i}_{p}), ")
        L.append(f"  {r['cell']} u_dut{i} ({''.join(dut)}.Y(y{i}), .Y_N(yn{i}), .PC(pc[2]));")
        L.append(f"  {r['buf']} u_load{i} (.A(y{i}), .A_N(yn{i}), .Y(ly{i}), .Y_N(lyn{i}), .PC(pc[3]));")
    # the levels: bits[c] from the middle of the edge at (c-1)T + 7T/8 (bench.pwl_levels)
    L.append("  initial begin")
    L += [f"    src{i} = {len(r['inputs'])}'b{''.join(str(b) for b in reversed(r['bits'][0]))};"
          for i, r in enumerate(runs)]
    for c in range(1, ncyc):
        L.append(f"    #({(off + (c - 1) * T + 7 * T / 8 + T / 400) if c == 1 else T:.4f});")
        L += [f"    src{i} = {len(r['inputs'])}'b{''.join(str(b) for b in reversed(r['bits'][c]))};"
              for i, r in enumerate(runs) if c < len(r["bits"])]
    L.append("  end")
    # the samples: the middle of the cell's hold phase, 7T/8 of every cycle
    L += ["  initial begin", f"    #({off + 7 * T / 8:.4f});", f"    for (c = 0; c < {ncyc}; c = c + 1) begin"]
    L += [f"      $display(\"S {i} %0d %b%b\", c, y{i}, yn{i});" for i in range(len(runs))]
    L += [f"      #({T:.4f});", "    end", "    $display(\"END\");", "    $finish;", "  end",
          "endmodule", "`default_nettype wire", ""]
    return "\n".join(L)


def run_icarus(model, tb_text, workdir, delays, name="tb_stream"):
    """Compile tb_text with the model (iverilog -g2012 -gspecify -T<delays>) and run it in workdir;
    -> its standard output (also in <name>.log). The testbench must print END before $finish."""
    if delays not in ("min", "typ", "max"):
        raise ModelRunError(f"delays {delays!r}: min, typ or max")
    if not os.path.isfile(model):
        raise ModelRunError(f"{model}: no such Verilog model")
    os.makedirs(workdir, exist_ok=True)
    tb = os.path.join(workdir, name + ".v")
    with open(tb, "w") as f:
        f.write(tb_text)
    vvp = os.path.join(workdir, name + ".vvp")
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-gspecify", f"-T{delays}", "-o", vvp, model, tb],
                              capture_output=True, text=True)
        if comp.returncode != 0:
            raise ModelRunError(f"{model}: iverilog failed on {tb}: {(comp.stderr or comp.stdout).strip().splitlines()[0]}")
        sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=workdir)
    except FileNotFoundError as e:
        raise ModelRunError(f"{e.filename}: not found (Icarus Verilog is needed for the function check)") from None
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "END" not in sim.stdout.split():
        raise ModelRunError(f"{model}: vvp exited {sim.returncode} on {tb} (see {name}.log)")
    return sim.stdout


def model_outputs(model, runs, period_ns, delays, workdir):
    stdout = run_icarus(model, testbench(runs, period_ns), workdir, delays)
    out = {r["key"]: [None] * len(r["bits"]) for r in runs}
    for line in stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "S":
            r = runs[int(w[1])]
            c = int(w[2])
            if c < len(r["bits"]):
                out[r["key"]][c] = w[3]
    for k, v in out.items():
        if None in v:
            raise ModelRunError(f"{k}: the model run gave no sample for cycle {v.index(None)} (see tb_stream.log)")
    return out
