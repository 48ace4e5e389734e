// buf_2: Verilog model written by probefabric.verilog from lib/*.lib -- do not edit.
// Specify delays: Liberty tables at the smallest table slew and a 4x inv_1 pin A load;
// tt_025C_1v80 by default, tt_025C_0v50 with +define+PROBEFABRIC_0V50.
`timescale 1ns / 1ps
`celldefine
module buf_2 (X, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign X = A;
  specify
`ifdef PROBEFABRIC_0V50
    (A => X) = (82.8512, 92.9778);
`else
    (A => X) = (0.0830, 0.0888);
`endif
  endspecify
endmodule
`endcelldefine
