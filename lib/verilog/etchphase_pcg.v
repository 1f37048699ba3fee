// etchphase_pcg: Verilog models of the generator's row cells pcg_drv, pcg_clamp_gs, pcg_clamp_ref,
// pcg_q4_hv, pcg_q4_trim (logic only; the clamps, the four-phase core and its trim are analog and have
// no function).
// Written by flow/liberty/pcg_lib.py; do not edit. Timing: lib/liberty/etchphase_pcg_*.lib.
`timescale 1ns / 1ps

`celldefine
module pcg_drv (IN, OUT
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  input  IN;
  output OUT;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
  assign OUT = !IN;
endmodule
`endcelldefine

`celldefine
module pcg_clamp_gs (PH
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PH;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_clamp_ref (PH, VREFP, VREFN
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PH;
  input  VREFP, VREFN;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_q4_hv (PC0, PC1, PC2, PC3
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  PC0, PC1, PC2, PC3;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module pcg_q4_trim (P, N, T0, T1, T2, T3, T4, T5
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  inout  P, N;
  input  T0, T1, T2, T3, T4, T5;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif
endmodule
`endcelldefine
