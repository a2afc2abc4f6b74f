// =============================================================================
// offset_cal.sv    comparator offset trim by successive approximation
// =============================================================================

module offset_cal #(
  parameter int unsigned SETTLE = 32
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic       cmp_i,
  output logic       cal_o,
  output logic [5:0] trim_o,
  output logic       done_o,
  output logic       fail_o
);

  localparam int unsigned TimerWidth = $clog2(SETTLE + 1);

  typedef enum logic [1:0] {
    Idle,
    Search,
    CheckZero,
    Finish
  } state_e;

  state_e                state_q, state_d;
  logic [5:0]            result_q, result_d;
  logic [5:0]            trial_bit_q, trial_bit_d;
  logic [5:0]            trim_q, trim_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  start_q;
  logic                  done_q, done_d;
  logic                  fail_q, fail_d;
  logic                  settled;

  assign settled = (timer_q == TimerWidth'(SETTLE - 1));

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  // A higher code raises the trip point, so with both inputs at vref the output
  // is high below the flip and low from the flip on. The search keeps a trial
  // bit while the output stays high, which leaves the last high code in result;
  // the code applied at the end is the one above it, the first low code.

  always_comb begin
    state_d     = state_q;
    result_d    = result_q;
    trial_bit_d = trial_bit_q;
    trim_d      = trim_q;
    timer_d     = timer_q;
    done_d      = done_q;
    fail_d      = fail_q;

    unique case (state_q)
      Idle: begin
        if (start_i && !start_q) begin
          state_d     = Search;
          result_d    = '0;
          trial_bit_d = 6'b100000;
          trim_d      = 6'b100000;
          timer_d     = '0;
          done_d      = 1'b0;
          fail_d      = 1'b0;
        end
      end

      Search: begin
        timer_d = timer_q + 1'b1;
        if (settled) begin
          timer_d     = '0;
          result_d    = cmp_i ? trim_q : result_q;
          trial_bit_d = trial_bit_q >> 1;
          trim_d      = result_d | (trial_bit_q >> 1);
          if (trial_bit_q[0]) begin
            if (result_d == 6'd63) begin
              state_d = Finish;
              trim_d  = 6'd32;
              fail_d  = 1'b1;
            end else if (result_d == 6'd0) begin
              state_d = CheckZero;
              trim_d  = 6'd0;
            end else begin
              state_d = Finish;
              trim_d  = result_d + 6'd1;
            end
          end
        end
      end

      // Every trial was low, so code 0 decides between a flip at 1 and none
      CheckZero: begin
        timer_d = timer_q + 1'b1;
        if (settled) begin
          timer_d = '0;
          state_d = Finish;
          if (cmp_i) begin
            trim_d = 6'd1;
          end else begin
            trim_d = 6'd32;
            fail_d = 1'b1;
          end
        end
      end

      Finish: begin
        done_d  = 1'b1;
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase

    // A sequencer time-out stops the search and leaves the mid code
    if (abort_i) begin
      state_d = Idle;
      trim_d  = 6'd32;
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      result_q    <= '0;
      trial_bit_q <= '0;
      trim_q      <= 6'd32;
      timer_q     <= '0;
      start_q     <= 1'b0;
      done_q      <= 1'b0;
      fail_q      <= 1'b0;
    end else begin
      state_q     <= state_d;
      result_q    <= result_d;
      trial_bit_q <= trial_bit_d;
      trim_q      <= trim_d;
      timer_q     <= timer_d;
      start_q     <= start_i;
      done_q      <= done_d;
      fail_q      <= fail_d;
    end
  end

  assign cal_o  = (state_q == Search) || (state_q == CheckZero);
  assign trim_o = trim_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
