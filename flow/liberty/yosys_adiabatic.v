// yosys_adiabatic -- one instance of every cell of etchphase_adiabatic_*.lib, for the yosys check
// (read_liberty -lib, hierarchy -check; flow/liberty/adiabatic_check.py). Structural only: the
// cells are instantiated by hand (no technology mapping).
module yosys_adiabatic (a, a_n, b, b_n, c, c_n, s, s_n, pc0, pc1, pc2, y, y_n);
  input a, a_n, b, b_n, c, c_n, s, s_n, pc0, pc1, pc2;
  output [20:0] y, y_n;
  pfal_buf_x1  u_pfal_buf_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[0]), .Y_N(y_n[0]));
  pfal_buf_x2  u_pfal_buf_x2  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[1]), .Y_N(y_n[1]));
  pfal_inv_x1  u_pfal_inv_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[2]), .Y_N(y_n[2]));
  pfal_inv_x2  u_pfal_inv_x2  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[3]), .Y_N(y_n[3]));
  pfal_and2_x1 u_pfal_and2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[4]), .Y_N(y_n[4]));
  pfal_or2_x1  u_pfal_or2_x1  (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[5]), .Y_N(y_n[5]));
  pfal_xor2_x1 u_pfal_xor2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[6]), .Y_N(y_n[6]));
  pfal_mux2_x1 u_pfal_mux2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .S(s), .S_N(s_n), .PC(pc1), .Y(y[7]), .Y_N(y_n[7]));
  ecrl_buf_x1  u_ecrl_buf_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[8]), .Y_N(y_n[8]));
  n2n2p_buf_x1 u_n2n2p_buf_x1 (.A(a), .A_N(a_n), .PC(pc1), .Y(y[9]), .Y_N(y_n[9]));
  pfal_maj3_x1 u_pfal_maj3_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .PC(pc1), .Y(y[10]), .Y_N(y_n[10]));
  pfal_xor3_x1 u_pfal_xor3_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .PC(pc1), .Y(y[11]), .Y_N(y_n[11]));
  pfal_buf_x4  u_pfal_buf_x4  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[12]), .Y_N(y_n[12]));
  ecrl_buf_x2  u_ecrl_buf_x2  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[13]), .Y_N(y_n[13]));
  ecrl_buf_x4  u_ecrl_buf_x4  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[14]), .Y_N(y_n[14]));
  ecrl_inv_x1  u_ecrl_inv_x1  (.A(a), .A_N(a_n), .PC(pc1), .Y(y[15]), .Y_N(y_n[15]));
  ecrl_and2_x1 u_ecrl_and2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[16]), .Y_N(y_n[16]));
  ecrl_or2_x1  u_ecrl_or2_x1  (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[17]), .Y_N(y_n[17]));
  ecrl_xor2_x1 u_ecrl_xor2_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PC(pc1), .Y(y[18]), .Y_N(y_n[18]));
  ecrl_maj3_x1 u_ecrl_maj3_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .PC(pc1), .Y(y[19]), .Y_N(y_n[19]));
  ecrl_xor3_x1 u_ecrl_xor3_x1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .PC(pc1), .Y(y[20]), .Y_N(y_n[20]));
  adb_tap      u_adb_tap ();
  adb_fill_1   u_adb_fill_1 ();
  adb_fill_2   u_adb_fill_2 ();
  adb_fill_4   u_adb_fill_4 ();
  adb_decap_4  u_adb_decap_4 ();
  adb_decap_8  u_adb_decap_8 ();
endmodule
