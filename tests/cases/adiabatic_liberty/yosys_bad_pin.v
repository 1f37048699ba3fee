// planted fault (tests/checks/adiabatic_liberty.py): pfal_buf_x1 connected to a pin Z it does not have
// (read_liberty -lib, hierarchy -check; flow/liberty/adiabatic_check.py). Structural only: the
// cells are instantiated by hand (no technology mapping).
module yosys_adiabatic (a, a_n, b, b_n, s, s_n, pc0, pc1, pc2, y, y_n);
  input a, a_n, b, b_n, s, s_n, pc0, pc1, pc2;
  output [9:0] y, y_n;
  pfal_buf_x1  u_pfal_buf_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[0]), .Z(y_n[0]));
  pfal_buf_x2  u_pfal_buf_x2  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[1]), .Y_N(y_n[1]));
  pfal_inv_x1  u_pfal_inv_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[2]), .Y_N(y_n[2]));
  pfal_inv_x2  u_pfal_inv_x2  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[3]), .Y_N(y_n[3]));
  pfal_and2_x1 u_pfal_and2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[4]), .Y_N(y_n[4]));
  pfal_or2_x1  u_pfal_or2_x1  (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[5]), .Y_N(y_n[5]));
  pfal_xor2_x1 u_pfal_xor2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[6]), .Y_N(y_n[6]));
  pfal_mux2_x1 u_pfal_mux2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .S(s), .S_N(s_n), .PC(pc1), .Y(y[7]), .Y_N(y_n[7]));
  ecrl_buf_x1  u_ecrl_buf_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[8]), .Y_N(y_n[8]));
  n2n2p_buf_x1 u_n2n2p_buf_x1 (.A(a), .A_N(a_n), .PC(pc1), .Y(y[9]), .Y_N(y_n[9]));
  adb_tap      u_adb_tap ();
  adb_fill_1   u_adb_fill_1 ();
  adb_fill_2   u_adb_fill_2 ();
  adb_fill_4   u_adb_fill_4 ();
  adb_decap_4  u_adb_decap_4 ();
  adb_decap_8  u_adb_decap_8 ();
endmodule
