// Every double-height cell of the library among kit cells, for the placement and rail check of
// flow/openroad/place_mix.tcl (OpenROAD's initialize_floorplan -additional_sites AdbSite,
// global and detailed placement, pdngen followpins). Hand-written; the logic is a small PFAL
// pipeline, its power-clock pins left to the assembly (the chain wires them, src/chain.rs).
module place_mix (input a, input a_n, input b, input b_n, input s, input s_n, input clk, input rst_n,
                  output y, output y_n, output q);
  wire w0, w0n, w1, w1n, w2, w2n, w3, w3n, w4, w4n, w5, w5n, w6, w6n, w7, w7n, w8, w8n, w9, w9n;
  wire c1, c2;
  pfal_buf_x1  u_buf1 (.A(a),  .A_N(a_n),  .Y(w0), .Y_N(w0n));
  pfal_inv_x1  u_inv1 (.A(b),  .A_N(b_n),  .Y(w1), .Y_N(w1n));
  pfal_and2_x1 u_and  (.A(w0), .A_N(w0n), .B(w1), .B_N(w1n), .Y(w2), .Y_N(w2n));
  pfal_or2_x1  u_or   (.A(w0), .A_N(w0n), .B(w1), .B_N(w1n), .Y(w3), .Y_N(w3n));
  pfal_xor2_x1 u_xor  (.A(w2), .A_N(w2n), .B(w3), .B_N(w3n), .Y(w4), .Y_N(w4n));
  pfal_buf_x2  u_buf2 (.A(w4), .A_N(w4n), .Y(w5), .Y_N(w5n));
  pfal_inv_x2  u_inv2 (.A(w5), .A_N(w5n), .Y(w6), .Y_N(w6n));
  ecrl_buf_x1  u_ecrl (.A(w6), .A_N(w6n), .Y(w7), .Y_N(w7n));
  n2n2p_buf_x1 u_2n2p (.A(w7), .A_N(w7n), .Y(w8), .Y_N(w8n));
  pfal_mux2_x1 u_mux  (.A(w8), .A_N(w8n), .B(w5), .B_N(w5n), .S(s), .S_N(s_n), .Y(y), .Y_N(y_n));
  adb_tap      u_tap0 ();
  adb_tap      u_tap1 ();
  adb_tap      u_tap2 ();
  adb_decap_4  u_dc4 ();
  adb_decap_8  u_dc8 ();
  adb_fill_1   u_f1 ();
  adb_fill_2   u_f2 ();
  adb_fill_4   u_f4 ();
  sg13g2_inv_1   k_inv0 (.A(clk), .Y(c1));
  sg13g2_buf_2   k_buf0 (.A(c1), .X(c2));
  sg13g2_dfrbp_1 k_ff0  (.CLK(c2), .D(w9), .RESET_B(rst_n), .Q(q), .Q_N(w9));
  sg13g2_nand2_1 k_nd0  (.A(a), .B(b), .Y(w9n));
endmodule
