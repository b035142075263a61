`timescale 1ns/1fs

module dac_model (
  input  logic        clk_p,
  input  logic [5:0]  d,
  input  logic        clk_cal,
  input  logic        cal_busy,
  input  logic        swap,
  input  logic        en_x,
  input  logic [6:0]  en_u,
  input  logic [27:0] trim,
  output logic        cmp
);

  // parameters in SI units
  real    unary [0:6];         // seven units of each cell
  real    trim_source [0:27];  // bit b of cell u at 4u + b, nominally 2^b / 8 LSB
  real    binary [0:2];        // B1, B2, B4
  real    extra;               // E, the calibration reference LSB
  real    extra_half;          // half trim unit beside E
  real    load_p, load_n;
  real    cmp_offset;          // input-referred, favours cmp = 1
  real    cmp_noise;           // input-referred sigma
  integer noise_seed;
  real    delay;               // clock crossing to exponential start
  real    tau;

  task automatic nominal(input real lsb);
    for (int u = 0; u < 7; u++) begin
      unary[u] = 7.0 * lsb;
      for (int b = 0; b < 4; b++) trim_source[4*u + b] = lsb * (2.0 ** b) / 8.0;
    end
    binary[0] = lsb;
    binary[1] = 2.0 * lsb;
    binary[2] = 4.0 * lsb;
    extra = lsb;
    extra_half = lsb / 16.0;
    load_p = 100.0;
    load_n = 100.0;
    cmp_offset = 0.0;
    cmp_noise = 0.0;
    noise_seed = 1;
    delay = 300e-12;
    tau = 150e-12;
  endtask

  initial begin
    nominal(62.5e-6);
    weigh();
  end

  // cell currents
  function automatic real cell_current(input int u, input logic [27:0] word);
    real current;
    current = unary[u];
    for (int b = 0; b < 4; b++)
      if (word[4*u + b]) current += trim_source[4*u + b];
    return en_u[u] ? current : 0.0;
  endfunction

  // present cell currents
  real present [0:6];

  task automatic weigh();
    for (int u = 0; u < 7; u++) present[u] = cell_current(u, trim);
  endtask

  // outp or outn current
  function automatic real steered(input logic [5:0] word, input bit positive);
    real cells, held, current;
    current = 0.0;
    if (cal_busy) begin
      cells = 0.0;
      for (int u = 0; u < 7; u++) cells += present[u];
      held = binary[0] + binary[1] + binary[2] + (en_x ? extra + extra_half : 0.0);
      current = (swap == positive) ? held : cells;
    end else begin
      for (int u = 0; u < 7; u++)
        if ((word[5:3] > u) == positive) current += present[u];
      for (int b = 0; b < 3; b++)
        if (word[b] == positive) current += binary[b];
      if (en_x && !positive) current += extra + extra_half;
    end
    return current;
  endfunction

  // one-pole approach to each target
  real     start_p = 0.0, start_n = 0.0;
  real     target_p = 0.0, target_n = 0.0;
  realtime since = 0.0;

  function automatic real approach(input real start, input real target, input realtime now);
    if (now <= since) return start;
    return target + (start - target) * $exp(-(now - since) * 1.0e-9 / tau);
  endfunction

  function automatic real current_p(input realtime now);
    return approach(start_p, target_p, now);
  endfunction

  function automatic real current_n(input realtime now);
    return approach(start_n, target_n, now);
  endfunction

  function automatic real differential(input realtime now);
    return current_p(now) - current_n(now);
  endfunction

  // settled differential current
  function automatic real settled(input logic [5:0] word);
    return steered(word, 1'b1) - steered(word, 1'b0);
  endfunction

  // retiming, cells switching delay later
  logic [5:0] code = 6'd0;

  always @(posedge clk_p) code <= #(delay * 1.0e9) d;

  task automatic retarget();
    start_p = current_p($realtime);
    start_n = current_n($realtime);
    since = $realtime;
    target_p = steered(code, 1'b1);
    target_n = steered(code, 1'b0);
  endtask

  // a bench that sets the parameters calls refresh, since no port event follows
  task automatic refresh();
    weigh();
    retarget();
  endtask

  always @(code) retarget();

  always @(cal_busy or swap or en_x or en_u or trim) refresh();

  // strobed on falling clk_cal, cmp = 1 when outp carries more current
  initial cmp = 1'b0;

  always @(negedge clk_cal) begin
    real difference, noise;
    difference = load_p * current_p($realtime) - load_n * current_n($realtime);
    noise = cmp_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    cmp <= #1 (difference + cmp_offset + noise > 0.0);
  end

endmodule
