`timescale 1ns/1ps

module cal_ctrl (
  input  logic        clk_cal,
  input  logic        rst_n,
  input  logic        cmp,
  output logic        cal_busy,
  output logic        swap,
  output logic        en_x,
  output logic        done,
  output logic        cal_ok,
  output logic [6:0]  en_u,
  output logic [27:0] trim
);

  typedef enum logic [2:0] {SETTLE, ORDER_A, SWAP, ORDER_B, APPLY, FINISHED} phase_t;

  localparam int LAST_ATTEMPT = 3;
  localparam logic [3:0] NOMINAL = 4'd8;

  // reset synchroniser
  logic [1:0] sync;
  always_ff @(posedge clk_cal or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire run_n = sync[1];

  // sequencer state
  phase_t      phase, phase_d;
  logic [3:0]  count, count_d;
  logic [2:0]  target, target_d;
  logic [1:0]  attempt, attempt_d;
  logic [3:0]  trial, trial_d;
  logic        low_ok, low_ok_d;
  logic        high_ok, high_ok_d;
  logic [27:0] codes, codes_d;
  logic [6:0]  failed, failed_d;
  logic        clipped, clipped_d;
  logic        cal_busy_d, swap_d, en_x_d, done_d, cal_ok_d;
  logic [6:0]  en_u_d;
  logic [27:0] trim_d;

  wire in_order = (phase == ORDER_A) || (phase == ORDER_B);
  wire larger   = (phase == ORDER_B) ? !cmp : cmp;

  // binary search step
  logic [1:0] bit_index;
  logic [3:0] kept, searched;
  always_comb begin
    bit_index = 2'(5 - count);
    kept      = larger ? (trial & ~(4'd1 << bit_index)) : trial;
    searched  = (count < 4'd5) ? (kept | (4'd1 << (bit_index - 2'd1))) : kept;
  end

  wire        check_ok = low_ok && high_ok;
  wire [3:0]  order_a  = codes[4*target +: 4];
  // the result is stored one cycle after the last trial, from the registered trial, so that the
  // comparator's input never runs through the mean
  wire [4:0]  pair_sum = {1'b0, order_a} + {1'b0, trial};

  // a half-code mean rounds to the even code, so that half codes round both ways and a
  // matched array is not trimmed high
  wire [3:0]  average  = pair_sum[4:1] + {3'd0, pair_sum[0] & pair_sum[1]};

  // a cell failing an end-point check in the last attempt stays at c = 0, since its searches mean nothing
  wire [3:0]  final_code = (failed[target] || !check_ok) ? NOMINAL : average;
  wire        restart    = failed[target] && (attempt != 2'(LAST_ATTEMPT));

  function automatic logic [27:0] place(input logic [3:0] value, input logic [2:0] index);
    place = 28'(value) << (4 * index);
  endfunction

  // sequencer next state
  always_comb begin
    phase_d   = phase;
    count_d   = count;
    target_d  = target;
    attempt_d = attempt;
    trial_d   = trial;
    low_ok_d  = low_ok;
    high_ok_d = high_ok;
    codes_d   = codes;
    failed_d  = failed;
    clipped_d = clipped;

    case (phase)
      SETTLE: begin
        count_d = count + 4'd1;
        if (count == 4'd8) begin
          phase_d = ORDER_A;
          count_d = 4'd0;
        end
      end

      ORDER_A, ORDER_B: begin
        count_d = count + 4'd1;
        case (count)
          4'd0: begin
            low_ok_d = !larger;
            trial_d  = 4'd15;
          end
          4'd1: begin
            high_ok_d = larger;
            trial_d   = 4'd8;
          end
          4'd2, 4'd3, 4'd4: trial_d = searched;
          4'd5: begin
            trial_d = kept;
            if (!check_ok) failed_d[target] = 1'b1;
          end
          4'd6: begin
            if (trial == 4'd0 || trial == 4'd15) clipped_d = 1'b1;
            if (phase == ORDER_A) codes_d[4*target +: 4] = trial;
            else                  codes_d[4*target +: 4] = final_code;
          end
          4'd7: begin
            count_d = 4'd0;
            trial_d = 4'd0;
            if (restart) begin
              phase_d   = SETTLE;
              count_d   = 4'd1;
              target_d  = 3'd0;
              attempt_d = attempt + 2'd1;
              failed_d  = 7'd0;
              clipped_d = 1'b0;
            end else if (target != 3'd6) begin
              target_d = target + 3'd1;
            end else begin
              if (phase == ORDER_A) phase_d = SWAP;
              else                  phase_d = APPLY;
              count_d  = 4'd1;
              target_d = 3'd0;
            end
          end
          default: ;
        endcase
      end

      SWAP: begin
        count_d = count + 4'd1;
        if (count == 4'd3) begin
          phase_d = ORDER_B;
          count_d = 4'd0;
        end
      end

      APPLY: begin
        count_d = count + 4'd1;
        if (count == 4'd3) phase_d = FINISHED;
      end

      default: phase_d = FINISHED;
    endcase
  end

  // outputs from next state
  always_comb begin
    en_u_d     = 7'd0;
    trim_d     = 28'd0;
    swap_d     = 1'b0;
    en_x_d     = 1'b1;
    done_d     = 1'b0;
    cal_busy_d = 1'b1;
    cal_ok_d   = 1'b0;
    case (phase_d)
      ORDER_A, ORDER_B: begin
        en_u_d = 7'd1 << target_d;
        trim_d = place(trial_d, target_d);
        swap_d = (phase_d == ORDER_B);
      end
      SWAP: swap_d = 1'b1;
      APPLY: begin
        en_u_d = 7'h7f;
        trim_d = codes_d;
        en_x_d = 1'b0;
      end
      FINISHED: begin
        en_u_d     = 7'h7f;
        trim_d     = codes_d;
        en_x_d     = 1'b0;
        done_d     = 1'b1;
        cal_busy_d = (phase != FINISHED);
        cal_ok_d   = (phase == FINISHED) ? cal_ok : (failed_d == 7'd0) && !clipped_d;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_cal or negedge run_n) begin
    if (!run_n) begin
      phase    <= SETTLE;
      count    <= 4'd0;
      target   <= 3'd0;
      attempt  <= 2'd0;
      trial    <= 4'd0;
      low_ok   <= 1'b0;
      high_ok  <= 1'b0;
      codes    <= 28'd0;
      failed   <= 7'd0;
      clipped  <= 1'b0;
      cal_busy <= 1'b1;
      swap     <= 1'b0;
      en_x     <= 1'b0;
      done     <= 1'b0;
      cal_ok   <= 1'b0;
      en_u     <= 7'd0;
      trim     <= 28'd0;
    end else begin
      phase    <= phase_d;
      count    <= count_d;
      target   <= target_d;
      attempt  <= attempt_d;
      trial    <= trial_d;
      low_ok   <= low_ok_d;
      high_ok  <= high_ok_d;
      codes    <= codes_d;
      failed   <= failed_d;
      clipped  <= clipped_d;
      cal_busy <= cal_busy_d;
      swap     <= swap_d;
      en_x     <= en_x_d;
      done     <= done_d;
      cal_ok   <= cal_ok_d;
      en_u     <= en_u_d;
      trim     <= trim_d;
    end
  end

`ifndef SYNTHESIS
  // calibration record
  always @(posedge clk_cal) begin
    if (run_n && in_order && count == 4'd5)
      $display("calrec attempt=%0d cell=%0d order=%s check=%s code=%0d",
               attempt + 1, target + 1, (phase == ORDER_A) ? "A" : "B",
               check_ok ? "pass" : "fail", $signed({1'b0, kept}) - 8);
    if (run_n && phase == APPLY && count == 4'd3) begin
      for (int index = 0; index < 7; index++)
        $display("calrec final cell=%0d code=%0d", index + 1, $signed({1'b0, codes[4*index +: 4]}) - 8);
      $display("calrec done cal_ok=%0d", cal_ok_d);
    end
  end
`endif

endmodule
