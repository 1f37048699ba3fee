// tb_cmos -- functional testbench of lib/verilog/etchphase_cmos.v (flow/liberty/check_verilog.sh).
// Prints "tb_cmos: PASS" or the failed checks and "tb_cmos: FAIL".
`timescale 1ns/1ps
`default_nettype none
module tb_cmos;
  reg clk, gate, d, pc, a, an, en, a0, a1, s;
  wire gclk, y, yn, q, x;
  integer errors = 0;
  cmos_icg     u_icg  (.CLK(clk), .GATE(gate), .GCLK(gclk));
  if_sync      u_sync (.D(d), .PC(pc), .Y(y), .Y_N(yn));
  if_sense     u_sen  (.A(a), .A_N(an), .EN(en), .Q(q));
  cmos_clkmux2 u_mux  (.A0(a0), .A1(a1), .S(s), .X(x));

  task check(input [8*24-1:0] what, input got, input want);
    if (got !== want) begin
      $display("tb_cmos: %0s = %b, expected %b at %0t", what, got, want, $time);
      errors = errors + 1;
    end
  endtask

  initial begin
    // cmos_icg: GATE sampled while CLK low; a change while CLK is high does not cut the pulse
    clk = 0; gate = 1; #5;
    clk = 1; #2; check("icg gclk on", gclk, 1'b1);
    gate = 0; #2; check("icg gclk held", gclk, 1'b1);
    clk = 0; #2; check("icg gclk low", gclk, 1'b0);
    clk = 1; #2; check("icg gated", gclk, 1'b0);
    gate = 1; #2; check("icg no glitch", gclk, 1'b0);
    clk = 0; #5;
    // if_sync: D latched while PC low; Y/Y_N follow PC
    pc = 0; d = 1; #5; check("sync y idle", y, 1'b0); check("sync yn idle", yn, 1'b0);
    pc = 1; #2; check("sync y", y, 1'b1); check("sync yn", yn, 1'b0);
    d = 0; #2; check("sync y held", y, 1'b1);
    pc = 0; #2; check("sync y back", y, 1'b0);
    pc = 1; #2; check("sync yn new", yn, 1'b1); check("sync y new", y, 1'b0);
    pc = 0; #2;
    // if_sense: capture while EN high, hold on 00 and while EN low
    en = 1; a = 1; an = 0; #2; check("sense set", q, 1'b1);
    a = 0; #2; check("sense hold 00", q, 1'b1);
    an = 1; #2; check("sense reset", q, 1'b0);
    en = 0; an = 0; a = 1; #2; check("sense hold en0", q, 1'b0);
    en = 1; #2; check("sense open", q, 1'b1);
    // cmos_clkmux2: select taken only while both clocks are low
    a0 = 0; a1 = 0; s = 0; #2;
    a0 = 1; #2; check("mux a0", x, 1'b1);
    s = 1; #2; check("mux s late", x, 1'b1);
    a0 = 0; #2; check("mux low", x, 1'b0);
    a1 = 1; #2; check("mux a1", x, 1'b1);
    a1 = 0; #2;
    if (errors == 0) $display("tb_cmos: PASS"); else $display("tb_cmos: FAIL (%0d)", errors);
    $finish;
  end
endmodule
`default_nettype wire
