// adb_chain32: the 32-stage PFAL chain as a structural netlist (issue 11, example b).
// if_sync samples din on pc3 and drives the dual-rail pair into stage 0; stage i is a
// pfal_buf_x1 on phase i mod 4; if_sense catches stage 31's pair while pc0 is high.
// Taps (adb_tap) and fillers come from the flow (lib/orfs/tapcell.tcl, FILL_CELLS); the phases
// reach every stage on the template's Metal3 tracks (lib/orfs/phases.tcl).
module adb_chain32 (din, pc0, pc1, pc2, pc3, dout);
  input  din, pc0, pc1, pc2, pc3;
  output dout;
  wire [32:0] a, an;

  if_sync sync (.D(din), .PC(pc3), .Y(a[0]), .Y_N(an[0]));

  genvar i;
  generate
    for (i = 0; i < 32; i = i + 1) begin : st
      if (i % 4 == 0)      pfal_buf_x1 s (.A(a[i]), .A_N(an[i]), .Y(a[i+1]), .Y_N(an[i+1]), .PC(pc0));
      else if (i % 4 == 1) pfal_buf_x1 s (.A(a[i]), .A_N(an[i]), .Y(a[i+1]), .Y_N(an[i+1]), .PC(pc1));
      else if (i % 4 == 2) pfal_buf_x1 s (.A(a[i]), .A_N(an[i]), .Y(a[i+1]), .Y_N(an[i+1]), .PC(pc2));
      else                 pfal_buf_x1 s (.A(a[i]), .A_N(an[i]), .Y(a[i+1]), .Y_N(an[i+1]), .PC(pc3));
    end
  endgenerate

  if_sense sense (.A(a[32]), .A_N(an[32]), .EN(pc0), .Q(dout));
endmodule
