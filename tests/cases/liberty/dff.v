// A positive-edge D flip-flop, for Yosys's dfflibmap onto the library's flip-flop.
module dff_top(input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
