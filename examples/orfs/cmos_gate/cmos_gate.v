// cmos_gate: the etchphase CMOS row cells among kit cells (issue 11, example a).
// cmos_clkmux2 picks one of two clocks, cmos_icg gates it for an 8-bit accumulator (kit flip-flops
// and adders from synthesis); if_sync drives a dual-rail adiabatic pair from the accumulator's top
// bit on the power clock pc; if_sense catches an incoming pair into a kit flip-flop. The
// generator's row cells: pcg_drv drives ph from the accumulator's bit 0, clamped by pcg_clamp_gs
// and pcg_clamp_ref (references vrefp, vrefn).
module cmos_gate (clk_a, clk_b, sel, en, rst_n, d, pc, a, a_n, vrefp, vrefn, q, y, y_n, s, ph);
  input        clk_a, clk_b, sel, en, rst_n, pc, a, a_n, vrefp, vrefn;
  input  [7:0] d;
  output [7:0] q;
  output       y, y_n, s, ph;

  wire clk, gclk, sq;
  cmos_clkmux2 cmux (.A0(clk_a), .A1(clk_b), .S(sel), .X(clk));
  cmos_icg     icg  (.CLK(clk), .GATE(en), .GCLK(gclk));

  reg [7:0] acc;
  always @(posedge gclk or negedge rst_n)
    if (!rst_n) acc <= 8'd0;
    else        acc <= acc + d;
  assign q = acc;

  if_sync  sync  (.D(acc[7]), .PC(pc), .Y(y), .Y_N(y_n));
  if_sense sense (.A(a), .A_N(a_n), .EN(pc), .Q(sq));

  reg sreg;
  always @(posedge gclk or negedge rst_n)
    if (!rst_n) sreg <= 1'b0;
    else        sreg <= sq;
  assign s = sreg;

  pcg_drv       drv (.IN(acc[0]), .OUT(ph));
  pcg_clamp_gs  clg (.PH(ph));
  pcg_clamp_ref clr (.PH(ph), .VREFP(vrefp), .VREFN(vrefn));
endmodule
