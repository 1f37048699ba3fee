// cmos_block -- block test of the etchphase CMOS interface cells among sg13g2_stdcell cells (issue 6).
// Hand-written gate-level netlist (no synthesis): three slices, each
//   clock mux (clk_a / clk_b by sel) -> clock gate (en_k) -> kit flip-flop -> if_sync on phase pc_k
//   -> if_sense (sense_en) -> kit flip-flop on clk_a -> dout_k
// so every interface cell is instantiated three times and drives / is driven by kit cells.
module cmos_block (clk_a, clk_b, sel, rst_n, en0, en1, en2, din, pc0, pc1, pc2, sense_en,
                   dout0, dout1, dout2, parity);
  input clk_a, clk_b, sel, rst_n, en0, en1, en2, din, pc0, pc1, pc2, sense_en;
  output dout0, dout1, dout2, parity;
  wire sel0, sel1, sel2, mclk0, mclk1, mclk2, gclk0, gclk1, gclk2;
  wire d0, d1, d2, q0, q1, q2, qn0, qn1, qn2;
  wire y0, y1, y2, yn0, yn1, yn2, s0, s1, s2, ck;
  wire r0, r1, r2, rn0, rn1, rn2, p01;

  // select of each slice's clock mux: sel, !sel, sel (buffered)
  sg13g2_buf_1  u_sel0 (.A(sel), .X(sel0));
  sg13g2_inv_1  u_sel1 (.A(sel), .Y(sel1));
  sg13g2_buf_1  u_sel2 (.A(sel0), .X(sel2));

  cmos_clkmux2  u_mux0 (.A0(clk_a), .A1(clk_b), .S(sel0), .X(mclk0));
  cmos_clkmux2  u_mux1 (.A0(clk_a), .A1(clk_b), .S(sel1), .X(mclk1));
  cmos_clkmux2  u_mux2 (.A0(clk_b), .A1(clk_a), .S(sel2), .X(mclk2));

  cmos_icg      u_icg0 (.CLK(mclk0), .GATE(en0), .GCLK(gclk0));
  cmos_icg      u_icg1 (.CLK(mclk1), .GATE(en1), .GCLK(gclk1));
  cmos_icg      u_icg2 (.CLK(mclk2), .GATE(en2), .GCLK(gclk2));

  // slice data: a small feedback register
  sg13g2_buf_1   u_d0 (.A(din), .X(d0));
  sg13g2_xor2_1  u_d1 (.A(q0), .B(q2), .X(d1));
  sg13g2_nand2_1 u_d2 (.A(q1), .B(q0), .Y(d2));
  sg13g2_dfrbp_1 u_ff0 (.CLK(gclk0), .D(d0), .RESET_B(rst_n), .Q(q0), .Q_N(qn0));
  sg13g2_dfrbp_1 u_ff1 (.CLK(gclk1), .D(d1), .RESET_B(rst_n), .Q(q1), .Q_N(qn1));
  sg13g2_dfrbp_1 u_ff2 (.CLK(gclk2), .D(d2), .RESET_B(rst_n), .Q(q2), .Q_N(qn2));

  // into the adiabatic domain and back
  if_sync   u_sync0 (.D(q0), .PC(pc0), .Y(y0), .Y_N(yn0));
  if_sync   u_sync1 (.D(q1), .PC(pc1), .Y(y1), .Y_N(yn1));
  if_sync   u_sync2 (.D(q2), .PC(pc2), .Y(y2), .Y_N(yn2));
  if_sense  u_sense0 (.A(y0), .A_N(yn0), .EN(sense_en), .Q(s0));
  if_sense  u_sense1 (.A(y1), .A_N(yn1), .EN(sense_en), .Q(s1));
  if_sense  u_sense2 (.A(y2), .A_N(yn2), .EN(sense_en), .Q(s2));

  // back in CMOS: registered outputs on clk_a, and the parity of the slices
  sg13g2_buf_2   u_ck (.A(clk_a), .X(ck));
  sg13g2_dfrbp_1 u_out0 (.CLK(ck), .D(s0), .RESET_B(rst_n), .Q(r0), .Q_N(rn0));
  sg13g2_dfrbp_1 u_out1 (.CLK(ck), .D(s1), .RESET_B(rst_n), .Q(r1), .Q_N(rn1));
  sg13g2_dfrbp_1 u_out2 (.CLK(ck), .D(s2), .RESET_B(rst_n), .Q(r2), .Q_N(rn2));
  sg13g2_buf_1   u_o0 (.A(r0), .X(dout0));
  sg13g2_buf_1   u_o1 (.A(r1), .X(dout1));
  sg13g2_buf_1   u_o2 (.A(r2), .X(dout2));
  sg13g2_xor2_1  u_p0 (.A(rn0), .B(rn1), .X(p01));
  sg13g2_xor2_1  u_p1 (.A(p01), .B(rn2), .X(parity));
endmodule
