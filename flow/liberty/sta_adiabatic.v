// sta_adiabatic -- a four-phase pipeline through every etchphase adiabatic logic cell, for the
// OpenSTA check (tests/checks/adiabatic_liberty.py; docs/liberty-adiabatic.md). Stage k is on
// phase pc(k mod 4); each stage's dual-rail outputs drive every input pair of the next stage.
//   din -> if_sync (pc0) -> pfal_buf_x1 (pc1) -> pfal_buf_x2 (pc2) -> pfal_inv_x1 (pc3)
//   -> pfal_inv_x2 (pc0) -> pfal_and2_x1 (pc1) -> pfal_or2_x1 (pc2) -> pfal_xor2_x1 (pc3)
//   -> pfal_mux2_x1 (pc0) -> ecrl_buf_x1 (pc1) -> n2n2p_buf_x1 (pc2) -> pfal_buf_x1 (pc3)
//   -> pfal_maj3_x1 (pc0) -> pfal_xor3_x1 (pc1) -> pfal_buf_x4 (pc2) -> ecrl_buf_x2 (pc3)
//   -> ecrl_buf_x4 (pc0) -> ecrl_inv_x1 (pc1) -> ecrl_and2_x1 (pc2) -> ecrl_or2_x1 (pc3)
//   -> ecrl_xor2_x1 (pc0) -> ecrl_maj3_x1 (pc1) -> ecrl_xor3_x1 (pc2) -> pfal_buf_x1 (pc3)
//   -> if_sense (EN on sen: high during pc3's hold) -> dout
module sta_adiabatic (din, pc0, pc1, pc2, pc3, sen, dout);
  input din, pc0, pc1, pc2, pc3, sen;
  output dout;
  wire s0, s0n, s1, s1n, s2, s2n, s3, s3n, s4, s4n, s5, s5n, s6, s6n, s7, s7n, s8, s8n, s9, s9n;
  wire s10, s10n, s11, s11n, s12, s12n, s13, s13n, s14, s14n, s15, s15n, s16, s16n, s17, s17n;
  wire s18, s18n, s19, s19n, s20, s20n, s21, s21n, s22, s22n, s23, s23n;
  if_sync      u0  (.D(din), .PC(pc0), .Y(s0), .Y_N(s0n));
  pfal_buf_x1  u1  (.A(s0), .A_N(s0n), .PC(pc1), .Y(s1), .Y_N(s1n));
  pfal_buf_x2  u2  (.A(s1), .A_N(s1n), .PC(pc2), .Y(s2), .Y_N(s2n));
  pfal_inv_x1  u3  (.A(s2), .A_N(s2n), .PC(pc3), .Y(s3), .Y_N(s3n));
  pfal_inv_x2  u4  (.A(s3), .A_N(s3n), .PC(pc0), .Y(s4), .Y_N(s4n));
  pfal_and2_x1 u5  (.A(s4), .A_N(s4n), .B(s4), .B_N(s4n), .PC(pc1), .Y(s5), .Y_N(s5n));
  pfal_or2_x1  u6  (.A(s5), .A_N(s5n), .B(s5), .B_N(s5n), .PC(pc2), .Y(s6), .Y_N(s6n));
  pfal_xor2_x1 u7  (.A(s6), .A_N(s6n), .B(s6), .B_N(s6n), .PC(pc3), .Y(s7), .Y_N(s7n));
  pfal_mux2_x1 u8  (.A(s7), .A_N(s7n), .B(s7), .B_N(s7n), .S(s7), .S_N(s7n), .PC(pc0), .Y(s8), .Y_N(s8n));
  ecrl_buf_x1  u9  (.A(s8), .A_N(s8n), .PC(pc1), .Y(s9), .Y_N(s9n));
  n2n2p_buf_x1 u10 (.A(s9), .A_N(s9n), .PC(pc2), .Y(s10), .Y_N(s10n));
  pfal_buf_x1  u11 (.A(s10), .A_N(s10n), .PC(pc3), .Y(s11), .Y_N(s11n));
  pfal_maj3_x1 u12 (.A(s11), .A_N(s11n), .B(s11), .B_N(s11n), .C(s11), .C_N(s11n), .PC(pc0), .Y(s12), .Y_N(s12n));
  pfal_xor3_x1 u13 (.A(s12), .A_N(s12n), .B(s12), .B_N(s12n), .C(s12), .C_N(s12n), .PC(pc1), .Y(s13), .Y_N(s13n));
  pfal_buf_x4  u14 (.A(s13), .A_N(s13n), .PC(pc2), .Y(s14), .Y_N(s14n));
  ecrl_buf_x2  u15 (.A(s14), .A_N(s14n), .PC(pc3), .Y(s15), .Y_N(s15n));
  ecrl_buf_x4  u16 (.A(s15), .A_N(s15n), .PC(pc0), .Y(s16), .Y_N(s16n));
  ecrl_inv_x1  u17 (.A(s16), .A_N(s16n), .PC(pc1), .Y(s17), .Y_N(s17n));
  ecrl_and2_x1 u18 (.A(s17), .A_N(s17n), .B(s17), .B_N(s17n), .PC(pc2), .Y(s18), .Y_N(s18n));
  ecrl_or2_x1  u19 (.A(s18), .A_N(s18n), .B(s18), .B_N(s18n), .PC(pc3), .Y(s19), .Y_N(s19n));
  ecrl_xor2_x1 u20 (.A(s19), .A_N(s19n), .B(s19), .B_N(s19n), .PC(pc0), .Y(s20), .Y_N(s20n));
  ecrl_maj3_x1 u21 (.A(s20), .A_N(s20n), .B(s20), .B_N(s20n), .C(s20), .C_N(s20n), .PC(pc1), .Y(s21), .Y_N(s21n));
  ecrl_xor3_x1 u22 (.A(s21), .A_N(s21n), .B(s21), .B_N(s21n), .C(s21), .C_N(s21n), .PC(pc2), .Y(s22), .Y_N(s22n));
  pfal_buf_x1  u23 (.A(s22), .A_N(s22n), .PC(pc3), .Y(s23), .Y_N(s23n));
  if_sense     u24 (.A(s23), .A_N(s23n), .EN(sen), .Q(dout));
endmodule
