// tb_adiabatic.v -- testbench of lib/verilog/etchphase_adiabatic.v (flow/verilog/run.sh runs it).
// The expected outputs come from cdl/functions.json (the cells' one function), through the
// generated tb_cells.vh; never from the library under test.
//
// Four-phase power clock PC0..PC3 (PCk rises k quarter periods into each period, high for half a
// period: evaluate + hold, then recover + wait). An ideal dual-rail source on PC3 feeds
//   - an 8-stage pfal_buf_x1 chain, stage k on PC(k mod 4), carrying an LFSR bit stream;
//   - every logic cell through the pipeline: source (PC3) -> pfal_buf_x1 per input (PC0) ->
//     cell under test (PC1) -> pfal_buf_x1 load (PC2), inputs over all 8 combinations of A,B,S
//     first, then pseudo-random;
//   - every logic cell again straight from the source (PC0) with its A pair made invalid (00, 11)
//     every third cycle: both outputs must then be X.
// Every node is checked in the middle of its hold phase (outputs = expected) and in the middle of
// its wait phase (both rails 0). A node d quarters downstream of the source evaluates at quarter
// 4n+3+d for source cycle n, which is how the expected value is found.
// Defines: USE_POWER_PINS (connect supplies), FAULT_PHASE_SWAP (chain stages 2 and 3 on swapped
// phases: a planted fault, must fail).
`timescale 1ns/1ps
`default_nettype none
`ifdef USE_POWER_PINS
  `define PWR , .VSS(vss), .VDD(vdd)
`else
  `define PWR
`endif

module tb_adiabatic;
  localparam real T = 100.0;        // ns: 10 MHz, the frequency the delays are characterised at
  localparam integer NCYC = 32;     // source cycles
  localparam integer NSTAGE = 8;
  // the logic cells: NCELL, the CELLS macro (every logic cell, instance set SET, cell i on
  // OY[i], OYN[i]) and f(i, {S, B, A}), the expected Y, all generated from cdl/functions.json by
  // make_verilog.py --tb-include (flow/verilog/run.sh writes it; compile with -I its folder)
`include "tb_cells.vh"

  supply0 vss;
  supply1 vdd;

  // ---- the physical cells have no behaviour: instantiated only so their ports are elaborated
  adb_tap u_tap (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);
  adb_fill_1 u_fill_1 (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);
  adb_fill_2 u_fill_2 (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);
  adb_fill_4 u_fill_4 (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);
  adb_decap_4 u_decap_4 (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);
  adb_decap_8 u_decap_8 (`ifdef USE_POWER_PINS .VSS(vss), .VDD(vdd) `endif);

  // ---- four-phase power clock
  reg [3:0] pc = 4'b0;
  genvar k;
  for (k = 0; k < 4; k = k + 1) begin : g_phase
    initial begin
      #(k * T / 4);
      forever begin pc[k] = 1'b1; #(T / 2); pc[k] = 1'b0; #(T / 2); end
    end
  end

  // ---- ideal dual-rail source on PC3: values per source cycle n, rails 0 in recovery/wait
  reg       src [0:NCYC-1];         // chain bit
  reg [2:0] vec [0:NCYC-1];         // {S, B, A} for the logic cells
  reg [1:0] bad [0:NCYC-1];         // invalid-pair mode of the direct set: 0 valid, 1 = 00, 2 = 11
  reg [15:0] lfsr = 16'hACE1;
  integer n, ncyc = 0;
  initial for (n = 0; n < NCYC; n = n + 1) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    src[n] = lfsr[0];
    vec[n] = (n < 8) ? n[2:0] : lfsr[7:5];   // exhaustive first, then pseudo-random
    bad[n] = n % 3;
  end

  reg cs = 0, cs_n = 0, a = 0, a_n = 0, b = 0, b_n = 0, s = 0, s_n = 0, xa = 0, xa_n = 0;
  always @(posedge pc[3]) begin
    if (ncyc < NCYC) begin
      {cs, cs_n} = {src[ncyc], !src[ncyc]};
      {a, a_n} = {vec[ncyc][0], !vec[ncyc][0]};
      {b, b_n} = {vec[ncyc][1], !vec[ncyc][1]};
      {s, s_n} = {vec[ncyc][2], !vec[ncyc][2]};
      case (bad[ncyc])
        2'd0: {xa, xa_n} = {a, a_n};
        2'd1: {xa, xa_n} = 2'b00;
        default: {xa, xa_n} = 2'b11;
      endcase
    end
    ncyc = ncyc + 1;
  end
  always @(negedge pc[3]) {cs, cs_n, a, a_n, b, b_n, s, s_n, xa, xa_n} = 10'b0;

  // ---- the buffer chain
  wire [NSTAGE:0] cy, cyn;
  assign cy[0] = cs; assign cyn[0] = cs_n;
  for (k = 0; k < NSTAGE; k = k + 1) begin : g_chain
`ifdef FAULT_PHASE_SWAP
    localparam integer PH = (k == 2) ? 3 : (k == 3) ? 2 : k % 4;
`else
    localparam integer PH = k % 4;
`endif
    pfal_buf_x1 u (.A(cy[k]), .A_N(cyn[k]), .Y(cy[k+1]), .Y_N(cyn[k+1]), .PC(pc[PH]) `PWR);
  end

  // ---- logic cells through the pipeline: input buffers (PC0), cells (PC1), load buffers (PC2)
  wire ia, ia_n, ib, ib_n, is, is_n;
  pfal_buf_x1 u_ia (.A(a), .A_N(a_n), .Y(ia), .Y_N(ia_n), .PC(pc[0]) `PWR);
  pfal_buf_x1 u_ib (.A(b), .A_N(b_n), .Y(ib), .Y_N(ib_n), .PC(pc[0]) `PWR);
  pfal_buf_x1 u_is (.A(s), .A_N(s_n), .Y(is), .Y_N(is_n), .PC(pc[0]) `PWR);

  wire [NCELL-1:0] dy, dyn, oy, oyn, xy, xyn;
  `CELLS(u_dut, ia, ia_n, ib, ib_n, is, is_n, pc[1], dy, dyn)
  for (k = 0; k < NCELL; k = k + 1) begin : g_load
    pfal_buf_x1 u (.A(dy[k]), .A_N(dyn[k]), .Y(oy[k]), .Y_N(oyn[k]), .PC(pc[2]) `PWR);
  end
  // the direct set, for invalid pairs on A
  `CELLS(u_bad, xa, xa_n, b, b_n, s, s_n, pc[0], xy, xyn)

  integer pass = 0, fail = 0;
  task automatic chk(input [8*12-1:0] what, input integer idx, input integer cyc,
                     input logic y, yn, ey, eyn);
    if (y === ey && yn === eyn) pass = pass + 1;
    else begin
      fail = fail + 1;
      if (fail <= 12)
        $display("FAIL t=%0t %0s[%0d] source cycle %0d: Y,Y_N = %b%b, expected %b%b",
                 $time, what, idx, cyc, y, yn, ey, eyn);
    end
  endtask

  // A node d quarters from the source, evaluated at quarter qe = 4n+3+d, is checked at the middle
  // of quarter qe+1 (hold: the values of source cycle n) and of quarter qe+3 (wait: both 0).
  function automatic integer cyc_of(input integer qe, input integer d);
    cyc_of = (qe - 3 - d >= 0 && (qe - 3 - d) % 4 == 0 && (qe - 3 - d) / 4 < NCYC)
             ? (qe - 3 - d) / 4 : -1;
  endfunction

  integer q, i, c, w, e;
  initial begin
    #(3 * T / 8);                   // middle of quarter 1: the hold of nodes evaluated at quarter 0
    for (q = 0; q < 4 * (NCYC + 4); q = q + 1) begin
      for (i = 0; i < NSTAGE; i = i + 1) begin
        c = cyc_of(q, i + 1);     if (c >= 0) chk("chain", i, c, cy[i+1], cyn[i+1], src[c], !src[c]);
        w = cyc_of(q - 2, i + 1); if (w >= 0) chk("chain wait", i, w, cy[i+1], cyn[i+1], 1'b0, 1'b0);
      end
      c = cyc_of(q, 1);
      if (c >= 0) begin
        chk("in buf A", 0, c, ia, ia_n, vec[c][0], !vec[c][0]);
        chk("in buf B", 1, c, ib, ib_n, vec[c][1], !vec[c][1]);
        chk("in buf S", 2, c, is, is_n, vec[c][2], !vec[c][2]);
      end
      w = cyc_of(q - 2, 1);
      if (w >= 0) chk("in buf wait", 0, w, {ia, ib, is} != 0, {ia_n, ib_n, is_n} != 0, 1'b0, 1'b0);
      for (i = 0; i < NCELL; i = i + 1) begin
        c = cyc_of(q, 2); if (c >= 0) chk("cell", i, c, dy[i], dyn[i], f(i, vec[c]), !f(i, vec[c]));
        c = cyc_of(q, 3); if (c >= 0) chk("cell->load", i, c, oy[i], oyn[i], f(i, vec[c]), !f(i, vec[c]));
        c = cyc_of(q, 1);
        if (c >= 0) begin
          e = f(i, vec[c]);
          if (bad[c] == 0) chk("direct", i, c, xy[i], xyn[i], e[0], !e[0]);
          else             chk("invalid A", i, c, xy[i], xyn[i], 1'bx, 1'bx);
        end
        w = cyc_of(q - 2, 2); if (w >= 0) chk("cell wait", i, w, dy[i], dyn[i], 1'b0, 1'b0);
        w = cyc_of(q - 2, 3); if (w >= 0) chk("load wait", i, w, oy[i], oyn[i], 1'b0, 1'b0);
        w = cyc_of(q - 2, 1); if (w >= 0) chk("direct wait", i, w, xy[i], xyn[i], 1'b0, 1'b0);
      end
      #(T / 4);
    end
    // every node, hold and wait, every source cycle: a check that silently did not run is a failure
    e = NCYC * (2 * (NSTAGE + 3 * NCELL) + 3 + 1);   // + 3 input-buffer holds, 1 joint wait
    $display("tb_adiabatic: PASS %0d FAIL %0d (of %0d checks)", pass, fail, e);
    if (fail != 0 || pass + fail != e) $fatal(1, "tb_adiabatic: FAILED");
    $display("tb_adiabatic: OK");
    $finish;
  end
endmodule
`default_nettype wire
