`timescale 1ns/1ps

module logic_tb;

  localparam real LSB = 62.5e-6;
  localparam real LOAD = 100.0;
  localparam int  CELLS = 7;
  localparam int  NOMINAL = 8;

  // sequence lengths in clk_cal edges
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_EDGES = 8;
  localparam int SEARCH_EDGES = 8;
  localparam int SWAP_EDGES = 3;
  localparam int APPLY_EDGES = 4;
  localparam int RUN_EDGES = SYNC_EDGES + SETTLE_EDGES + 2 * CELLS * SEARCH_EDGES + SWAP_EDGES + APPLY_EDGES;
  localparam int RESTARTS = 3;
  localparam int TIMEOUT_EDGES = 1000;

  // one trim step and the rounding of the two orders' mean
  localparam real STEP_TOLERANCE = 1.0 / 8.0 + 1.0 / 16.0;

  typedef enum {IN_RESET, SETTLE, ORDER_A, SWAP, ORDER_B, APPLY, FINISHED, UNDEFINED} phase_t;

  logic        clk_cal = 1'b0;
  logic        clk_p = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  d = 6'd0;
  logic        model_cmp, cmp;
  logic        cal_busy, swap, en_x, done, cal_ok;
  logic [6:0]  en_u;
  logic [27:0] trim;

  // stuck comparator override
  bit stuck = 1'b0;
  bit stuck_value = 1'b0;
  assign cmp = stuck ? stuck_value : model_cmp;

  cal_ctrl dut (.clk_cal, .rst_n, .cmp, .cal_busy, .swap, .en_x, .done, .cal_ok, .en_u, .trim);

  dac_model model (.clk_p, .d, .clk_cal, .cal_busy, .swap, .en_x, .en_u, .trim, .cmp(model_cmp));

  always #10 clk_cal = ~clk_cal;

  // the sample clock runs and d toggles between 0 and 63 throughout, so that a data code
  // passing during calibration moves the model's output
  always #1 clk_p = ~clk_p;
  always @(negedge clk_p) d <= ~d;

  // case settings in LSB
  real   error [CELLS];
  real   reference;
  real   offset;
  bit    dead;
  string name;

  // expected outcome of a run
  logic [27:0] expected_trim, expected_a, expected_b;
  bit          expected_ok, expected_clipped, expected_tie, expected_monotonic;
  int          expected_edges, expected_restarts, expected_failure;

  // searches seen at the outputs
  bit          running = 1'b0;
  int          edges, restarts_seen, visit_cell, visit_trials;
  bit          visit_order;
  phase_t      last_phase;
  logic [27:0] shown [2];

  int failures = 0;
  int checks = 0;
  int case_failures, case_checks;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  task automatic set_errors(input real u1, u2, u3, u4, u5, u6, u7);
    error[0] = u1; error[1] = u2; error[2] = u3; error[3] = u4;
    error[4] = u5; error[5] = u6; error[6] = u7;
  endtask

  task automatic apply_case();
    model.nominal(LSB);
    for (int u = 0; u < CELLS; u++) model.unary[u] = 7.0 * LSB + error[u] * LSB;
    model.binary[2] = 4.0 * LSB + reference * LSB;
    model.cmp_offset = offset * LSB * LOAD;
    if (dead) begin
      for (int u = 0; u < CELLS; u++) model.unary[u] = 0.0;
      for (int source = 0; source < 4 * CELLS; source++) model.trim_source[source] = 0.0;
      for (int index = 0; index < 3; index++) model.binary[index] = 0.0;
      model.extra = 0.0;
      model.extra_half = 0.0;
    end
    model.refresh();
  endtask

  // currents summed in the model's own order, so that an exact tie stays exact
  function automatic real cell_current(input int u, input int code);
    real current;
    current = model.unary[u];
    for (int b = 0; b < 4; b++)
      if (code[b]) current += model.trim_source[4*u + b];
    return current;
  endfunction

  function automatic real reference_current(input bit with_extra);
    return model.binary[0] + model.binary[1] + model.binary[2] + (with_extra ? model.extra + model.extra_half : 0.0);
  endfunction

  function automatic real comparator_input(input int u, input int code, input bit order_b);
    if (order_b) return model.load_p * reference_current(1'b1) - model.load_n * cell_current(u, code) + model.cmp_offset;
    return model.load_p * cell_current(u, code) - model.load_n * reference_current(1'b1) + model.cmp_offset;
  endfunction

  // cell larger than the reference
  function automatic bit larger(input int u, input int code, input bit order_b);
    bit decision;
    decision = stuck ? stuck_value : comparator_input(u, code, order_b) > 0.0;
    return order_b ? !decision : decision;
  endfunction

  // expected result of one search: the largest code at which the cell is not larger
  // than the reference (0 if there is none), and its end-point check
  task automatic search(input int u, input bit order_b, output int code, output bit passed);
    bit answer [16];
    code = 0;
    for (int trial = 0; trial < 16; trial++) begin
      answer[trial] = larger(u, trial, order_b);
      if (!stuck && comparator_input(u, trial, order_b) == 0.0) expected_tie = 1'b1;
      if (trial > 0 && answer[trial - 1] && !answer[trial]) expected_monotonic = 1'b0;
    end
    for (int trial = 1; trial < 16; trial++)
      if (!answer[trial]) code = trial;
    passed = !answer[0] && answer[15];
  endtask

  // mean code, halves to even
  function automatic int mean_code(input int code_a, input int code_b);
    int sum;
    sum = code_a + code_b;
    return (sum % 4 == 3) ? sum / 2 + 1 : sum / 2;
  endfunction

  task automatic expect_result();
    int  code_a, code_b;
    bit  passed_a, passed_b;
    expected_failure = -1;
    expected_clipped = 1'b0;
    expected_tie = 1'b0;
    expected_monotonic = 1'b1;
    expected_ok = 1'b1;
    for (int u = 0; u < CELLS; u++) begin
      search(u, 1'b0, code_a, passed_a);
      search(u, 1'b1, code_b, passed_b);
      expected_a[4*u +: 4] = 4'(code_a);
      expected_b[4*u +: 4] = 4'(code_b);
      expected_trim[4*u +: 4] = (passed_a && passed_b) ? 4'(mean_code(code_a, code_b)) : 4'(NOMINAL);
      if (code_a == 0 || code_a == 15 || code_b == 0 || code_b == 15) expected_clipped = 1'b1;
      if (!passed_a || !passed_b) expected_ok = 1'b0;
    end
    expected_ok &= !expected_clipped;

    // the first failed check in sequence order restarts every attempt at the same place
    for (int position = 0; position < 2 * CELLS && expected_failure < 0; position++) begin
      int u;
      u = position % CELLS;
      search(u, position >= CELLS, code_a, passed_a);
      if (!passed_a) expected_failure = position;
    end
    expected_restarts = (expected_failure < 0) ? 0 : RESTARTS;
    expected_edges = RUN_EDGES;
    if (expected_failure >= 0)
      expected_edges += RESTARTS * (SETTLE_EDGES + (expected_failure + 1) * SEARCH_EDGES
                                    + (expected_failure >= CELLS ? SWAP_EDGES : 0));
  endtask

  // Icarus can report a concatenation wider than 32 bits as unknown when every bit is
  // known, so the outputs are gathered in a variable first
  function automatic bit outputs_unknown();
    logic [40:0] outputs;
    outputs = {cal_busy, swap, en_x, done, cal_ok, en_u, trim, cmp};
    return $isunknown(outputs);
  endfunction

  // phase seen at the outputs
  function automatic phase_t phase_now();
    if (outputs_unknown()) return UNDEFINED;
    if (done) return FINISHED;
    if (!en_x && en_u == 7'h7f && !swap) return APPLY;
    if (!en_x && en_u == 7'h00 && !swap) return IN_RESET;
    if (en_x && en_u == 7'h00 && swap) return SWAP;
    if (en_x && en_u == 7'h00) return SETTLE;
    if (en_x && $onehot(en_u) && swap) return ORDER_B;
    if (en_x && $onehot(en_u)) return ORDER_A;
    return UNDEFINED;
  endfunction

  // checks at every edge
  task automatic check_edge();
    bit masked;
    real cells, held, expected_p, expected_n;
    check(!outputs_unknown(), $sformatf("an output is unknown (%b %b %b %b %b %b %h %b)", cal_busy, swap, en_x, done, cal_ok, en_u, trim, cmp));
    masked = 1'b1;
    for (int u = 0; u < CELLS; u++)
      if (!en_u[u] && trim[4*u +: 4] != 4'd0) masked = 1'b0;
    check(masked, "trim on a cell that is off");
    check(en_x ? $onehot0(en_u) : (en_u == 7'h00 || en_u == 7'h7f), "more than one cell under test");
    check(done || cal_busy, "cal_busy low before done");
    check(!cal_ok || done, "cal_ok high without done");

    // while cal_busy is high the output must be the held pattern, whatever d does
    if (cal_busy === 1'b1) begin
      cells = 0.0;
      for (int u = 0; u < CELLS; u++)
        if (en_u[u]) cells += cell_current(u, trim[4*u +: 4]);
      held = reference_current(en_x);
      expected_p = swap ? held : cells;
      expected_n = swap ? cells : held;
      check(distance(model.target_p, expected_p) < 1.0e-9 * LSB && distance(model.target_n, expected_n) < 1.0e-9 * LSB,
            $sformatf("output is not the held pattern (%g, %g A against %g, %g A)",
                      model.target_p, model.target_n, expected_p, expected_n));
    end
  endtask

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  always @(negedge clk_cal)
    if (running) check(!outputs_unknown(), "an output is unknown at a falling edge");

  task automatic start_observing();
    edges = 0;
    restarts_seen = 0;
    visit_cell = -1;
    visit_trials = 0;
    last_phase = IN_RESET;
    shown[0] = 'x;
    shown[1] = 'x;
  endtask

  task automatic observe();
    phase_t phase;
    int     u;
    logic [3:0] code;
    phase = phase_now();
    if (phase == ORDER_A || phase == ORDER_B) begin
      for (int index = 0; index < CELLS; index++)
        if (en_u[index]) u = index;
      if (u != visit_cell || (phase == ORDER_B) != visit_order) begin
        if (visit_cell >= 0)
          check(visit_trials == SEARCH_EDGES, $sformatf("a search took %0d edges", visit_trials));
        visit_cell = u;
        visit_order = (phase == ORDER_B);
        visit_trials = 0;
      end
      code = trim[4*u +: 4];
      if (visit_trials == 0) check(code == 4'd0, "the end-point check does not start at c = -8");
      if (visit_trials == 1) check(code == 4'd15, "the end-point check does not go on to c = +7");
      if (visit_trials == 2) check(code == 4'd8, "the search does not start at c = 0");
      shown[visit_order][4*u +: 4] = code;
      visit_trials++;
    end else begin
      if (visit_cell >= 0)
        check(visit_trials == SEARCH_EDGES, $sformatf("a search took %0d edges", visit_trials));
      visit_cell = -1;
      if (phase == SETTLE && (last_phase == ORDER_A || last_phase == ORDER_B)) restarts_seen++;
    end
    last_phase = phase;
  endtask

  // immediate and held reset values
  task automatic check_reset(input string when);
    #0.001;
    check(!outputs_unknown(), {"an output is unknown ", when});
    check(cal_busy && !swap && !en_x && !done && !cal_ok && en_u == 7'h00 && trim == 28'd0,
          {"outputs are not at their reset values ", when});
  endtask

  task automatic hold_reset();
    rst_n = 1'b0;
    check_reset("right after reset");
    repeat (2) begin
      @(posedge clk_cal);
      #1 check_reset("with reset held");
    end
    #6 rst_n = 1'b1;
    start_observing();
  endtask

  task automatic run_to_done(input phase_t cut_phase, input int cut_offset);
    int in_phase;
    bit cut;
    in_phase = 0;
    cut = (cut_phase != UNDEFINED && cut_phase != FINISHED);
    running = 1'b1;
    while (!done && edges < TIMEOUT_EDGES) begin
      @(posedge clk_cal);
      edges++;
      #1 check_edge();
      observe();
      if (cut && phase_now() == cut_phase && ++in_phase == cut_offset) begin
        cut = 1'b0;
        #6 hold_reset();
      end
    end
    check(!cut, "the run never reached the phase of its reset");
    check_done();
  endtask

  task automatic check_done();
    check(done, "done never rose");
    check(edges == expected_edges, $sformatf("done after %0d edges, expected %0d", edges, expected_edges));
    check(restarts_seen == expected_restarts, $sformatf("%0d restarts, expected %0d", restarts_seen, expected_restarts));
    check(cal_busy, "cal_busy fell before done");
    check(cal_ok === expected_ok, $sformatf("cal_ok %b, expected %b", cal_ok, expected_ok));
    check(trim === expected_trim, $sformatf("trim %h, expected %h", trim, expected_trim));
    check(en_u == 7'h7f && !en_x && !swap, "cells not applied");
    for (int u = 0; u < CELLS; u++) begin
      check(shown[0][4*u +: 4] === expected_a[4*u +: 4],
            $sformatf("U%0d order A ended on %0d, expected %0d", u + 1, shown[0][4*u +: 4], expected_a[4*u +: 4]));
      check(shown[1][4*u +: 4] === expected_b[4*u +: 4],
            $sformatf("U%0d order B ended on %0d, expected %0d", u + 1, shown[1][4*u +: 4], expected_b[4*u +: 4]));
    end

    @(posedge clk_cal);
    #1 check_edge();
    check(!cal_busy && done, "cal_busy did not fall one cycle after done");
    repeat (3) begin
      @(posedge clk_cal);
      #1 check_edge();
    end
    check(!cal_busy && done && trim === expected_trim && cal_ok === expected_ok && en_u == 7'h7f && !en_x,
          "result not held");
    running = 1'b0;

    // the model's own unary steps from its settled levels, 8 LSB for a trimmed cell
    if (expected_ok)
      for (int step = 1; step <= CELLS; step++) begin
        real size;
        size = (model.settled(6'(8 * step)) - model.settled(6'(8 * step - 8))) / (2.0 * LSB);
        check(distance(size, cell_current(step - 1, trim[4*(step - 1) +: 4]) / LSB) < 1.0e-9,
              $sformatf("unary step %0d of the model is %.4f LSB, its cell carries %.4f", step, size,
                        cell_current(step - 1, trim[4*(step - 1) +: 4]) / LSB));
        check(distance(size, 8.0) <= STEP_TOLERANCE, $sformatf("unary step %0d is %.4f LSB after calibration", step, size));
      end
  endtask

  task automatic begin_case(input string case_name);
    name = case_name;
    case_failures = failures;
    case_checks = checks;
    rst_n = 1'b0;
    #0.001 apply_case();
    expect_result();
    check(expected_monotonic, "the comparator's answers are not monotonic in the code");
  endtask

  // case precondition check
  task automatic require(input bit condition, input string what);
    check(condition, {"the case does not test ", what});
  endtask

  task automatic run_case(input phase_t cut_phase = UNDEFINED, input int cut_offset = 0);
    hold_reset();
    run_to_done(cut_phase, cut_offset);
    if (cut_phase == FINISHED) begin
      running = 1'b1;
      repeat (cut_offset) begin
        @(posedge clk_cal);
        #1 check_edge();
      end
      #6 hold_reset();
      run_to_done(UNDEFINED, 0);
    end
    $display("case %s checks=%0d failures=%0d", name, checks - case_checks, failures - case_failures);
  endtask

  task automatic set_nominal();
    set_errors(0.31, -0.27, 0.06, -0.44, 0.52, -0.13, 0.19);
    reference = 0.04;
    offset = 0.23;
    stuck = 1'b0;
    dead = 1'b0;
  endtask

  initial begin
    #1;

    // nominal errors, orders apart
    set_nominal();
    begin_case("nominal");
    require(expected_ok && expected_restarts == 0 && expected_a != expected_trim, "two orders that differ");
    run_case();

    offset = -0.30;
    begin_case("offset_negative");
    require(expected_ok && expected_a != expected_trim, "two orders that differ");
    run_case();

    begin_case("reset_while_running");
    run_case(ORDER_A, 49);

    // U1 exactly on the reference
    set_errors(1.0 / 16.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    reference = 0.0;
    offset = 0.0;
    begin_case("tie");
    require(expected_tie && expected_a[3:0] == 4'd8 && expected_b[3:0] == 4'd7 && expected_ok, "an exact tie");
    run_case();

    // U1 order A clipped
    set_errors(0.16, -0.01, 0.0, 0.02, 0.04, 0.05, 0.03);
    offset = 0.8;
    begin_case("clipped");
    require(expected_clipped && !expected_ok && expected_restarts == 0, "a clean clipped search");
    run_case();

    // U1 needs +6, U6 -7
    set_errors(-0.75, 0.0, 0.05, -0.02, 0.0, 0.9, -0.04);
    offset = 0.0;
    begin_case("range_inside");
    require(expected_ok && expected_trim[3:0] == 4'd14 && expected_trim[23:20] == 4'd1, "cells just inside the range");
    run_case();

    // U2 needs c = -8
    set_errors(-0.75, 1.0, 0.05, -0.02, 0.0, 0.9, -0.04);
    begin_case("range_low_end");
    require(expected_clipped && !expected_ok && expected_restarts == 0 && expected_trim[7:4] == 4'd0, "a cell at c = -8");
    run_case();

    // U4 needs c = +7, and since the check at c = +7 is the same decision as the search's
    // last step, the cell fails its end-point check
    set_errors(-0.75, 0.0, 0.05, -0.85, 0.0, 0.9, -0.04);
    begin_case("range_high_end");
    require(!expected_ok && expected_failure == 3 && expected_trim[15:12] == 4'(NOMINAL), "a cell beyond c = +7");
    run_case();

    // +0.9 and -0.9 LSB offsets
    set_errors(0.1, 0.12, 0.15, 0.14, 0.09, 0.16, 0.11);
    offset = 0.9;
    begin_case("clip_positive");
    require(expected_clipped && !expected_ok && expected_restarts == 0, "clipped searches at +0.9 LSB");
    run_case();

    offset = -0.9;
    begin_case("clip_negative");
    require(expected_clipped && !expected_ok && expected_restarts == 0, "clipped searches at -0.9 LSB");
    run_case();

    // U3 needs +0.3 LSB, so order A runs to +7 and fails its end-point check there
    error[2] = -0.3;
    begin_case("clip_check_order_a");
    require(expected_failure == 2 && expected_a[11:8] == 4'd15, "a search that ends on +7");
    run_case();

    // U3 passes order A and fails the end point of order B, which restarts from there
    error[2] = 0.0;
    offset = 0.9;
    begin_case("clip_check_order_b");
    require(expected_failure == CELLS + 2, "a restart from order B");
    run_case();

    // stuck and dead comparators fail U1 in order A, which costs 16 edges an attempt
    set_nominal();
    stuck = 1'b1;
    stuck_value = 1'b0;
    begin_case("stuck_low");
    require(expected_failure == 0 && expected_trim == {CELLS{4'(NOMINAL)}}, "a failed first check");
    run_case();

    stuck_value = 1'b1;
    begin_case("stuck_high");
    require(expected_failure == 0 && expected_trim == {CELLS{4'(NOMINAL)}}, "a failed first check");
    run_case();

    // no bias, offset decides
    stuck = 1'b0;
    dead = 1'b1;
    offset = 0.2;
    begin_case("dead_bias_positive");
    require(expected_failure == 0 && expected_trim == {CELLS{4'(NOMINAL)}}, "a failed first check");
    run_case();

    offset = -0.2;
    begin_case("dead_bias_negative");
    require(expected_failure == 0 && expected_trim == {CELLS{4'(NOMINAL)}}, "a failed first check");
    run_case();

    // reset in every phase
    set_nominal();
    begin_case("reset_settle");
    run_case(SETTLE, 4);

    begin_case("reset_order_a");
    run_case(ORDER_A, 27);

    begin_case("reset_swap");
    run_case(SWAP, 2);

    begin_case("reset_order_b");
    run_case(ORDER_B, 30);

    begin_case("reset_apply");
    run_case(APPLY, 2);

    begin_case("reset_finished");
    run_case(FINISHED, 3);

    name = "total";
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
