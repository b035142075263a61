`timescale 1ns/1ps

module cal_ctrl_tb;

  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        cal_busy, swap, en_x, done, cal_ok;
  logic [6:0]  en_u;
  logic [27:0] trim;

  cal_ctrl dut (.*);

  always #10 clk_cal = ~clk_cal;

  // the half trim unit beside E, so that each search returns the nearest code
  localparam real HALF_TRIM = 1.0 / 16.0;

  // cell errors and comparator offset in LSB; stuck < 0 means a working comparator
  real error [7];
  real reference;
  real offset;
  int  stuck;

  int failures = 0;
  int checks = 0;
  int unknowns = 0;
  int edges;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic set_errors(input real u1, u2, u3, u4, u5, u6, u7);
    error[0] = u1; error[1] = u2; error[2] = u3; error[3] = u4;
    error[4] = u5; error[5] = u6; error[6] = u7;
  endtask

  function automatic real cell_current(input int index, input int code);
    return 7.0 + code / 8.0 + error[index];
  endfunction

  // behavioural comparator, strobed on the falling edge
  always @(negedge clk_cal) begin
    real cells, held, outp, outn;
    cells = 0.0;
    for (int index = 0; index < 7; index++)
      if (en_u[index]) cells += cell_current(index, trim[4*index +: 4]);
    held = 7.0 + reference + (en_x ? 1.0 + HALF_TRIM : 0.0);
    outp = swap ? held : cells;
    outn = swap ? cells : held;
    if (stuck >= 0) cmp <= #1 stuck[0];
    else            cmp <= #1 (outp - outn + offset > 0.0);
  end

  // what the search of one order ends on, plus 16 when its end points pass
  function automatic int search(input int index, input bit order_b);
    bit larger [16];
    int result;
    result = 0;
    for (int code = 0; code < 16; code++) begin
      real difference = cell_current(index, code) - (8.0 + HALF_TRIM + reference);
      if (stuck >= 0) larger[code] = order_b ? !stuck[0] : stuck[0];
      else            larger[code] = order_b ? !(offset - difference > 0.0) : (difference + offset > 0.0);
    end
    for (int code = 1; code < 16; code++)
      if (!larger[code]) result = code;
    return result + ((!larger[0] && larger[15]) ? 16 : 0);
  endfunction

  task automatic expect_result(output logic [27:0] expected, output bit expected_ok);
    expected_ok = 1'b1;
    expected = '0;
    for (int index = 0; index < 7; index++) begin
      int result_a, result_b, code_a, code_b, code;
      bit passed;
      result_a = search(index, 1'b0);
      result_b = search(index, 1'b1);
      code_a = result_a % 16;
      code_b = result_b % 16;
      passed = result_a >= 16 && result_b >= 16;
      code = passed ? (code_a + code_b + 1) / 2 : 8;
      if (!passed || code_a == 0 || code_a == 15 || code_b == 0 || code_b == 15)
        expected_ok = 1'b0;
      expected[4*index +: 4] = 4'(code);
    end
  endtask

  task automatic check_outputs(input string name);
    logic [39:0] all;
    bit masked;
    all = {cal_busy, swap, en_x, done, cal_ok, en_u, trim};
    masked = 1'b1;
    if ($isunknown(all)) unknowns++;
    check(!$isunknown(all), {name, ": an output is unknown"});
    for (int index = 0; index < 7; index++)
      if (!en_u[index] && trim[4*index +: 4] != 0) masked = 1'b0;
    check(masked, {name, ": trim of a cell that is off"});
    check($onehot0(en_u) || en_u == 7'h7f, {name, ": more than one cell under test"});
  endtask

  task automatic check_reset(input string name);
    #1;
    check_outputs(name);
    check(cal_busy && !swap && !en_x && !done && !cal_ok && en_u == 0 && trim == 0,
          {name, ": outputs are not at their reset values"});
  endtask

  task automatic run_case(input string name, input int expected_edges, input bit expect_ok, input int cut_at);
    int first;
    int cut;
    bit expected_ok;
    logic [27:0] expected;
    first = failures;
    cut = cut_at;
    expect_result(expected, expected_ok);
    check(expected_ok == expect_ok, {name, ": the case does not test what it is meant to"});

    rst_n = 1'b0;
    check_reset({name, " reset"});
    repeat (2) @(posedge clk_cal);
    #7 rst_n = 1'b1;

    edges = 0;
    while (!done && edges < 600) begin
      @(posedge clk_cal);
      edges++;
      #1 check_outputs(name);
      if (edges == cut) begin
        cut = 0;
        #6 rst_n = 1'b0;
        check_reset({name, " reset while running"});
        @(posedge clk_cal);
        #7 rst_n = 1'b1;
        edges = 0;
      end
    end

    check(done, {name, ": done never rose"});
    check(edges == expected_edges, $sformatf("%s: done after %0d edges, expected %0d", name, edges, expected_edges));
    check(cal_busy, {name, ": cal_busy fell before done"});
    check(cal_ok == expected_ok, $sformatf("%s: cal_ok %0d, expected %0d", name, cal_ok, expected_ok));
    check(trim == expected, $sformatf("%s: trim %h, expected %h", name, trim, expected));
    check(en_u == 7'h7f && !en_x, {name, ": cells not applied"});

    @(posedge clk_cal);
    #1 check_outputs(name);
    check(!cal_busy && done, {name, ": cal_busy did not fall one cycle after done"});
    repeat (3) @(posedge clk_cal);
    #1 check(!cal_busy && done && trim == expected, {name, ": result not held"});

    $display("case %s failures=%0d", name, failures - first);
  endtask

  initial begin
    stuck = -1;
    #1 rst_n = 1'b0;

    // known errors and an offset that moves the two orders apart
    set_errors(0.31, -0.27, 0.06, -0.44, 0.52, -0.13, 0.19);
    reference = 0.04;
    offset = 0.23;
    run_case("nominal", 129, 1'b1, 0);

    offset = -0.30;
    run_case("offset_negative", 129, 1'b1, 0);

    run_case("reset_while_running", 129, 1'b1, 60);

    // a matched array ends at c = 0, and U1 sits exactly on the reference at c = 0, so the
    // comparator sees a tie in both orders
    set_errors(HALF_TRIM, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    reference = 0.0;
    offset = 0.0;
    run_case("tie", 129, 1'b1, 0);

    // an offset near the end of the range clips order A of U1 while every end point passes
    set_errors(0.16, -0.01, 0.0, 0.02, 0.04, 0.05, 0.03);
    offset = 0.8;
    run_case("clipped", 129, 1'b0, 0);

    // each dead comparator fails U1 in order A, which costs 16 cycles an attempt
    stuck = 0;
    run_case("stuck_low", 129 + 3 * 16, 1'b0, 0);

    stuck = 1;
    run_case("stuck_high", 129 + 3 * 16, 1'b0, 0);

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
