`timescale 1ns/1ps

// stands in for cal_cosim with unary cells on at c = 0 (t = 8), E off and done high after
// reset, so that the array is measured as it stands before calibration
module hold_codes(input [2:0] in, output [1:0] flags, output [27:0] trim, output [9:0] control);
  wire rst_n = in[1];

  assign flags = {1'b0, rst_n};
  assign trim = rst_n ? {7{4'd8}} : 28'd0;
  assign control = {1'b0, rst_n ? 7'h7f : 7'h00, 1'b0, ~rst_n};
endmodule
