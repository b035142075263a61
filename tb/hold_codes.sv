`timescale 1ns/1ps

// bench fixture in place of cal_cosim: after reset every unary cell is on at c = 0 (t = 8),
// E is off and done is high, so the array is measured as it stands before calibration
module hold_codes(input [2:0] in, output [39:0] out);
  wire rst_n = in[1];

  assign out[0] = ~rst_n;
  assign out[1] = 1'b0;
  assign out[8:2] = rst_n ? 7'h7f : 7'h00;
  assign out[9] = 1'b0;
  assign out[37:10] = rst_n ? {7{4'd8}} : 28'd0;
  assign out[38] = rst_n;
  assign out[39] = 1'b0;
endmodule
