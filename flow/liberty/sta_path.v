// sta_path -- a small netlist for the OpenSTA check (check_sta.py): a path through every
// etchphase CMOS interface cell, among sg13g2_stdcell cells.
//   clk_a -> buf -> cmos_clkmux2 (A0) -> cmos_icg (CLK) -> dfrbp_1 (launch) -> if_sync (D, setup vs pc)
//   pc -> if_sync (PC -> Y) -> if_sense (A -> Q) -> inv_1 -> dfrbp_1 (D, capture on clk_a)
//   sense_en -> if_sense (EN -> Q) -> ...
module sta_path (clk_a, clk_b, sel, en, din, rst_n, pc, sense_en, dout);
  input clk_a, clk_b, sel, en, din, rst_n, pc, sense_en;
  output dout;
  wire ca, selb, enb, mclk, gclk, q0, qn0, y, yn, sq, sqn, qn1;
  sg13g2_buf_1   u_ca (.A(clk_a), .X(ca));
  sg13g2_buf_1   u_sel (.A(sel), .X(selb));
  sg13g2_buf_1   u_en (.A(en), .X(enb));
  cmos_clkmux2   u_mux (.A0(ca), .A1(clk_b), .S(selb), .X(mclk));
  cmos_icg       u_icg (.CLK(mclk), .GATE(enb), .GCLK(gclk));
  sg13g2_dfrbp_1 u_ff0 (.CLK(gclk), .D(din), .RESET_B(rst_n), .Q(q0), .Q_N(qn0));
  if_sync        u_sync (.D(q0), .PC(pc), .Y(y), .Y_N(yn));
  if_sense       u_sense (.A(y), .A_N(yn), .EN(sense_en), .Q(sq));
  sg13g2_inv_1   u_inv (.A(sq), .Y(sqn));
  sg13g2_dfrbp_1 u_ff1 (.CLK(ca), .D(sqn), .RESET_B(rst_n), .Q(dout), .Q_N(qn1));
endmodule
