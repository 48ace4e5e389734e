// fill_1: Verilog model written by probefabric.verilog from lib/*.lib -- do not edit.
// No logic: power pins only.
`timescale 1ns / 1ps
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine
