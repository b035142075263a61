`timescale 1ns/1ps

// the outputs are split into ports of at most 32 bits, because ngspice's ivlng bridge
// hangs once bits 8 to 31 of a wider port change. d_cosim joins the ports in order, so
// the instance's 40 nodes still read {out_high, out_low} = out[39:0].
module cal_cosim (
  input  [2:0]  in,
  output [7:0]  out_high,
  output [31:0] out_low
);

  wire [39:0] out;

  // d_cosim delays every output by 1 ns of its own (its delay parameter, whose smaller values let
  // ngspice step back past the Icarus time)
  assign {out_high, out_low} = out;

  // x is taken as 0, because adc_bridge passes x while its input crosses between its
  // thresholds and 0 -> x -> 1 would give two rising edges
  wire clk_cal = (in[0] === 1'b1);
  wire rst_n   = (in[1] === 1'b1);
  wire cmp     = (in[2] === 1'b1);

  cal_ctrl control (
    .clk_cal  (clk_cal),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .cal_busy (out[0]),
    .swap     (out[1]),
    .en_u     (out[8:2]),
    .en_x     (out[9]),
    .trim     (out[37:10]),
    .done     (out[38]),
    .cal_ok   (out[39])
  );

endmodule
