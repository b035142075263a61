`timescale 1ns/1ps

module reset_tb;

  // no initial values, so that every register starts unknown
  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        cal_busy, swap, en_x, done, cal_ok;
  logic [6:0]  en_u;
  logic [27:0] trim;

  cal_ctrl dut (.*);

  bit clocked = 1'b0;
  always #10 if (clocked) clk_cal = ~clk_cal;

  int reset_unknowns = 0;

  function automatic int unknown_bits();
    logic [39:0] outputs;
    int count;
    outputs = {cal_busy, swap, en_x, done, cal_ok, en_u, trim};
    count = 0;
    for (int index = 0; index < 40; index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits();
    if (count != 0) $display("unknown %0d output bits %s", count, when);
    reset_unknowns += count;
  endtask

  initial begin
    // a start that is already known would prove nothing
    #5;
    if (unknown_bits() != 40) $fatal(1, "outputs start with %0d unknown bits, not 40", unknown_bits());

    rst_n = 1'b0;
    #0.001 sample("right after reset with clk_cal stopped");
    #20 sample("with reset held and clk_cal stopped");

    clocked = 1'b1;
    repeat (3) begin
      @(posedge clk_cal) #1 sample("after a rising edge in reset");
      @(negedge clk_cal) #1 sample("after a falling edge in reset");
    end

    #4 rst_n = 1'b1;
    #0.001 sample("right after release");
    repeat (12) @(posedge clk_cal) #1 sample("after a rising edge from release");

    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
