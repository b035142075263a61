`timescale 1ns/1fs

module model_tb;

  // output records, a header line and its numbers, currents in integer nA:
  //   draw N                         start of draw N
  //   levels N before|after          then one line of the settled levels of codes 0 to 63
  //   tone N before|after K FIRST    then 64 lines of 32 samples, sample j of line n taken
  //                                  (FIRST + j + 0.5) * 62.5 ps after rising edge n
  //   cal N CAL_OK DONE_PS C1 .. C7  final codes c = t - 8 of U1 to U7
  //   error N|- TEXT                 the draw or the run could not be completed
  //   end DRAWS                      last line of a complete run

  localparam int    TONES = 13;
  localparam int    WARM_UP = 2;
  localparam int    CYCLE_LIMIT = 1000;
  localparam real   PERIOD = 2.0;
  localparam real   STEP = PERIOD / 32;
  localparam real   SCALE = 1.0e9;
  localparam real   PI = 3.141592653589793;
  localparam [27:0] NOMINAL_TRIM = 28'h8888888;

  // sample clock and data
  logic       clk_p = 1'b0;
  logic [5:0] d = 6'd0;

  // calibration logic
  logic        clk_cal = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp;
  logic        cal_busy, swap, en_x, done, cal_ok;
  logic [6:0]  en_u;
  logic [27:0] trim;

  cal_ctrl logic_block (.clk_cal, .rst_n, .cmp, .cal_busy, .swap, .en_x, .done, .cal_ok, .en_u, .trim);

  // bench controls, then the logic's
  logic        from_logic = 1'b0;
  logic        bench_busy = 1'b0, bench_swap = 1'b0, bench_en_x = 1'b0;
  logic [6:0]  bench_en_u = 7'h7f;
  logic [27:0] bench_trim = NOMINAL_TRIM;

  wire        model_busy = from_logic ? cal_busy : bench_busy;
  wire        model_swap = from_logic ? swap : bench_swap;
  wire        model_en_x = from_logic ? en_x : bench_en_x;
  wire [6:0]  model_en_u = from_logic ? en_u : bench_en_u;
  wire [27:0] model_trim = from_logic ? trim : bench_trim;

  dac_model model (.clk_p, .d, .clk_cal, .cal_busy(model_busy), .swap(model_swap), .en_x(model_en_x),
                   .en_u(model_en_u), .trim(model_trim), .cmp);

  // block figures, file order
  real lsb_a, unit_sigma;
  real unary_a [0:6];
  real trim_a [0:27];
  real trim_sigma [0:3];
  real binary_a [0:2];
  real extra_a, extra_half_a, extra_half_sigma;
  real load_ohm, load_sigma;
  real cmp_offset_sigma_v, cmp_noise_v;
  real delay_s, tau_s;

  integer seed, draws, mismatch;
  integer out;
  string  blocks_name, out_name;

  integer  vector [0:TONES-1][0:63];
  realtime done_at = 0.0;

  always @(posedge done) done_at = $realtime;

  task automatic fail(input string text);
    if (out) begin
      $fwrite(out, "error - %s\n", text);
      $fclose(out);
    end
    $fatal(1, "model_tb: %s", text);
  endtask

  // parameter file reader
  localparam int FIGURES = 53;

  task automatic read_blocks();
    integer file;
    real    number;
    real    figure [0:FIGURES-1];
    file = $fopen(blocks_name, "r");
    if (!file) fail({"cannot open ", blocks_name});
    for (int index = 0; index < FIGURES; index++) begin
      if ($fscanf(file, "%f", number) != 1) fail($sformatf("parameter file ends or is garbled at number %0d", index + 1));
      figure[index] = number;
    end
    if ($fscanf(file, "%f", number) == 1) fail($sformatf("parameter file holds more than %0d numbers", FIGURES));

    lsb_a = figure[0];
    unit_sigma = figure[1];
    for (int u = 0; u < 7; u++) unary_a[u] = figure[2 + u];
    for (int k = 0; k < 28; k++) trim_a[k] = figure[9 + k];
    for (int b = 0; b < 4; b++) trim_sigma[b] = figure[37 + b];
    for (int b = 0; b < 3; b++) binary_a[b] = figure[41 + b];
    extra_a = figure[44];
    extra_half_a = figure[45];
    extra_half_sigma = figure[46];
    load_ohm = figure[47];
    load_sigma = figure[48];
    cmp_offset_sigma_v = figure[49];
    cmp_noise_v = figure[50];
    delay_s = figure[51];
    tau_s = figure[52];
    $fclose(file);
    if (!(lsb_a > 0.0)) fail("lsb_a must be positive");
    if (!(tau_s > 0.0)) fail("tau_s must be positive");
    if (!(delay_s >= 0.0 && delay_s < (PERIOD - STEP / 2) * 1.0e-9)) fail("delay_s must lie between 0 and 31.5 sample steps");
  endtask

  // seeded standard normal
  function automatic real normal();
    if (mismatch == 0) return 0.0;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real unit_source(input real nominal);
    return nominal + unit_sigma * lsb_a * $sqrt(nominal / lsb_a) * normal();
  endfunction

  task automatic set_parameters();
    for (int u = 0; u < 7; u++) model.unary[u] = unit_source(unary_a[u]);
    for (int b = 0; b < 3; b++) model.binary[b] = unit_source(binary_a[b]);
    model.extra = unit_source(extra_a);
    for (int u = 0; u < 7; u++)
      for (int b = 0; b < 4; b++) model.trim_source[4*u + b] = trim_a[4*u + b] * (1.0 + trim_sigma[b] * normal());
    model.extra_half = extra_half_a * (1.0 + extra_half_sigma * normal());
    model.load_p = load_ohm * (1.0 + load_sigma * normal());
    model.load_n = load_ohm * (1.0 + load_sigma * normal());
    if (mismatch == 0) begin
      model.cmp_offset = 0.0;
      model.cmp_noise = 0.0;
      model.noise_seed = 1;
    end else begin
      model.cmp_offset = cmp_offset_sigma_v * normal();
      model.cmp_noise = cmp_noise_v;
      model.noise_seed = $random(seed);
    end
    model.delay = delay_s;
    model.tau = tau_s;
    model.refresh();
  endtask

  // static levels
  task automatic write_levels(input integer draw, input string phase);
    integer level [0:63];
    for (int code = 0; code < 64; code++) level[code] = model.settled(6'(code)) * SCALE;
    $fwrite(out, "levels %0d %s\n", draw, phase);
    for (int code = 0; code < 63; code++) $fwrite(out, "%0d ", level[code]);
    $fwrite(out, "%0d\n", level[63]);
  endtask

  // tone records
  real    decay [0:31];
  integer first;

  // two calls of differential() a period replace 32, because the model settles with one time
  // constant. The first period of each phase is checked sample by sample.
`define SAMPLE(j) integer'((target + span * decay[j]) * SCALE)

  task automatic write_segment(input realtime rise, input bit check);
    realtime start;
    real     target, span, direct;
    start = rise + (first + 0.5) * STEP;
    target = model.differential(start + 200.0 * tau_s * 1.0e9);
    span = model.differential(start) - target;
    if (check)
      for (int j = 0; j < 32; j++) begin
        direct = model.differential(start + j * STEP);
        if ($abs(direct - (target + span * decay[j])) * SCALE > 1.0)
          fail($sformatf("the model's output is not one exponential at %0t", start + j * STEP));
      end
    $fwrite(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
            `SAMPLE(0), `SAMPLE(1), `SAMPLE(2), `SAMPLE(3), `SAMPLE(4), `SAMPLE(5), `SAMPLE(6), `SAMPLE(7),
            `SAMPLE(8), `SAMPLE(9), `SAMPLE(10), `SAMPLE(11), `SAMPLE(12), `SAMPLE(13), `SAMPLE(14), `SAMPLE(15),
            `SAMPLE(16), `SAMPLE(17), `SAMPLE(18), `SAMPLE(19), `SAMPLE(20), `SAMPLE(21), `SAMPLE(22), `SAMPLE(23),
            `SAMPLE(24), `SAMPLE(25), `SAMPLE(26), `SAMPLE(27), `SAMPLE(28), `SAMPLE(29), `SAMPLE(30), `SAMPLE(31));
  endtask

`undef SAMPLE

  // period n starts on the first sample after the code change of rising edge n, so that its 32
  // samples lie on one segment. A shift by whole sample steps leaves the tone's spectrum unchanged.
  task automatic play(input integer draw, input string phase, input integer tone);
    realtime rise;
    $fwrite(out, "tone %0d %s %0d %0d\n", draw, phase, 2 * tone + 1, first);
    d = 6'(vector[tone][64 - WARM_UP]);
    #(PERIOD / 2);
    for (int n = -WARM_UP; n < 64; n++) begin
      clk_p = 1'b1;
      rise = $realtime;
      #(PERIOD / 2);
      clk_p = 1'b0;
      d = 6'(vector[tone][(n + 65) % 64]);
      #(PERIOD / 2);
      if (n >= 0) write_segment(rise, tone == 0 && n == 0);
    end
  endtask

  task automatic play_tones(input integer draw, input string phase);
    write_levels(draw, phase);
    for (int tone = 0; tone < TONES; tone++) play(draw, phase, tone);
  endtask

  // reset released 5 ns before a clk_cal rise
  task automatic calibrate(input integer draw, output bit finished);
    realtime released;
    integer  cycles;
    from_logic = 1'b1;
    rst_n = 1'b0;
    done_at = 0.0;
    #10;
    rst_n = 1'b1;
    released = $realtime;
    #5;
    cycles = 0;
    while (cycles < CYCLE_LIMIT && !(done && !cal_busy)) begin
      clk_cal = 1'b1;
      #10 clk_cal = 1'b0;
      #10;
      cycles++;
    end
    finished = done && !cal_busy;
    if (!finished) begin
      $fwrite(out, "error %0d done did not rise within %0d cycles of clk_cal\n", draw, CYCLE_LIMIT);
      return;
    end
    $fwrite(out, "cal %0d %0d %0d", draw, cal_ok, integer'((done_at - released) * 1000.0));
    for (int u = 0; u < 7; u++) $fwrite(out, " %0d", integer'(trim[4*u +: 4]) - 8);
    $fwrite(out, "\n");
  endtask

  initial begin
    bit finished;

    if (!$value$plusargs("blocks=%s", blocks_name)) fail("no +blocks=FILE");
    if (!$value$plusargs("out=%s", out_name)) fail("no +out=FILE");
    if (!$value$plusargs("seed=%d", seed)) fail("no +seed=N");
    if (!$value$plusargs("draws=%d", draws)) fail("no +draws=N");
    if (!$value$plusargs("mismatch=%d", mismatch)) fail("no +mismatch=0|1");
    if (draws < 1) fail("+draws must be at least 1");
    if (mismatch != 0 && mismatch != 1) fail("+mismatch must be 0 or 1");
    out = $fopen(out_name, "w");
    if (!out) fail({"cannot open ", out_name});
    read_blocks();
    first = 0;
    while ((first + 0.5) * STEP < delay_s * 1.0e9) first++;
    for (int j = 0; j < 32; j++) decay[j] = $exp(-j * STEP * 1.0e-9 / tau_s);

    for (int tone = 0; tone < TONES; tone++)
      for (int n = 0; n < 64; n++)
        vector[tone][n] = $floor(31.5 + 31.5 * $sin(2.0 * PI * (2 * tone + 1) * n / 64.0 + PI / 64.0) + 0.5);

    for (int draw = 0; draw < draws; draw++) begin
      $fwrite(out, "draw %0d\n", draw);
      set_parameters();
      // settled() reads the mux outputs, which follow only once this thread waits
      from_logic = 1'b0;
      #1;
      play_tones(draw, "before");
      calibrate(draw, finished);
      if (finished) play_tones(draw, "after");
    end

    $fwrite(out, "end %0d\n", draws);
    $fclose(out);
    $finish;
  end

endmodule
