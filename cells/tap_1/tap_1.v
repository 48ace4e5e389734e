// tap_1: Verilog model written by probefabric.verilog from lib/*.lib -- do not edit.
// Specify delays: Liberty tables at the smallest table slew and a 4x inv_1 pin A load;
// tt_025C_1v80 by default, tt_025C_0v50 with +define+PROBEFABRIC_0V50.
`timescale 1ns / 1ps
`celldefine
module tap_1 (
`ifdef USE_POWER_PINS
  VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
`endif
endmodule
`endcelldefine
