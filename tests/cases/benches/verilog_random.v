// Planted for tests/checks/benches.py: a testbench stream from $random with no seed.
// expect: verilog-rng-unseeded
module tb_random;
  reg [3:0] a;
  initial begin
    repeat (8) begin
      a = $random;
      #10;
    end
  end
endmodule
