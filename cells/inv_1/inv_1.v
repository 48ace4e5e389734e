// inv_1: Verilog model written by probefabric.verilog from lib/*.lib -- do not edit.
// Specify delays: Liberty tables at the smallest table slew and a 4x inv_1 pin A load;
// tt_025C_1v80 by default, tt_025C_0v50 with +define+PROBEFABRIC_0V50.
`timescale 1ns / 1ps
`celldefine
module inv_1 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ~A;
  specify
`ifdef PROBEFABRIC_0V50
    (A => Y) = (66.1344, 55.0629);
`else
    (A => Y) = (0.0861, 0.0507);
`endif
  endspecify
endmodule
`endcelldefine
