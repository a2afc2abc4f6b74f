// =============================================================================
// rx_seq.sv    bring-up, training and mode sequencer
// =============================================================================

module rx_seq #(
  parameter int unsigned BIAS_CYCLES  = 64,
  parameter int unsigned CAL_TIMEOUT  = 4096,
  parameter int unsigned TRIM_TIMEOUT = 131071,
  parameter int unsigned FREEZE       = 8,
  parameter int unsigned HOLD_WAIT    = 16
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  // Control
  input  logic       start_i,
  input  logic       hold_i,
  input  logic       mode_i,

  // Offset calibration
  output logic       cal_start_o,
  output logic       cal_abort_o,
  input  logic       cal_done_i,
  input  logic       cal_fail_i,

  // Ring trim
  output logic       trim_start_o,
  output logic       trim_abort_o,
  input  logic       trim_done_i,
  input  logic       trim_fail_i,

  // Lane
  output logic       den_o,
  output logic       free_o,
  output logic       hold_o,
  output logic       band_o,
  output logic       training_o,

  // Results and status
  output logic       trim_we_o,
  output logic       code_we_o,
  output logic [3:0] state_o,
  output logic       ready_o,
  output logic       cal_fail_o,
  output logic       trim_fail_o,
  output logic       timeout_o,
  output logic [1:0] trained_o
);

  typedef enum logic [3:0] {
    Reset     = 4'd0,
    Bias      = 4'd1,
    Calibrate = 4'd2,
    Trim      = 4'd3,
    Freeze    = 4'd4,
    Release   = 4'd5,
    Ready     = 4'd6,
    ModeHold  = 4'd7,
    Fail      = 4'd8
  } state_e;

  // Timer wide enough for the longest count
  function automatic int unsigned larger(int unsigned first, int unsigned second);
    return (first > second) ? first : second;
  endfunction

  localparam int unsigned Longest    = larger(larger(BIAS_CYCLES, CAL_TIMEOUT),
                                              larger(TRIM_TIMEOUT, larger(FREEZE, HOLD_WAIT)));
  localparam int unsigned TimerWidth = $clog2(Longest + 1);

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  band_q, band_d;
  logic [1:0]            trained_q, trained_d;
  logic                  cal_fail_q, cal_fail_d;
  logic                  trim_fail_q, trim_fail_d;
  logic                  timeout_q, timeout_d;
  logic                  hold_q, hold_d;
  logic                  free_q, free_d;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Training ends with hold raised while free is still set, which hctl takes at
  // once, and only then drops free. The rings may sit in antiphase at that
  // point, where ck has no edge for a hold to align to.

  always_comb begin
    state_d     = state_q;
    timer_d     = timer_q + 1'b1;
    band_d      = band_q;
    trained_d   = trained_q;
    cal_fail_d  = cal_fail_q;
    trim_fail_d = trim_fail_q;
    timeout_d   = timeout_q;
    trim_we_o    = 1'b0;
    code_we_o    = 1'b0;
    cal_abort_o  = 1'b0;
    trim_abort_o = 1'b0;

    unique case (state_q)
      Reset: begin
        state_d = Bias;
        timer_d = '0;
      end

      Bias: begin
        if (timer_q == TimerWidth'(BIAS_CYCLES - 1)) begin
          state_d = Calibrate;
          timer_d = '0;
        end
      end

      // offset_cal clears its done flag on the start edge, two cycles in
      Calibrate: begin
        if (timer_q > TimerWidth'(3) && cal_done_i) begin
          timer_d = '0;
          if (cal_fail_i) begin
            state_d    = Fail;
            cal_fail_d = 1'b1;
          end else begin
            state_d   = Trim;
            trim_we_o = 1'b1;
          end
        end else if (timer_q == TimerWidth'(CAL_TIMEOUT - 1)) begin
          state_d     = Fail;
          timeout_d   = 1'b1;
          cal_abort_o = 1'b1;
        end
      end

      // A failed trim still stores its codes, which are the nearest the
      // rings can reach, so that the lane runs as close to rate as it can.
      // A time-out stores nothing. Either failure leaves the other band's
      // codes and trained bit alone.
      Trim: begin
        if (timer_q > TimerWidth'(3) && trim_done_i) begin
          timer_d   = '0;
          code_we_o = 1'b1;
          if (trim_fail_i) begin
            state_d           = Fail;
            trim_fail_d       = 1'b1;
            trained_d[band_q] = 1'b0;
          end else begin
            state_d = Freeze;
          end
        end else if (timer_q == TimerWidth'(TRIM_TIMEOUT - 1)) begin
          state_d           = Fail;
          timeout_d         = 1'b1;
          trim_abort_o      = 1'b1;
          trained_d[band_q] = 1'b0;
        end
      end

      Freeze: begin
        if (timer_q == TimerWidth'(FREEZE - 1)) begin
          state_d = Release;
          timer_d = '0;
        end
      end

      Release: begin
        if (timer_q == TimerWidth'(FREEZE - 1)) begin
          state_d            = Ready;
          trained_d[band_q]  = 1'b1;
        end
      end

      // A mode change waits for hold from the bus. start clears the flags,
      // which are still set after a return from Fail to a trained band.
      Ready: begin
        timer_d = '0;
        if (start_i) begin
          state_d     = Calibrate;
          trained_d   = '0;
          trim_fail_d = 1'b0;
          timeout_d   = 1'b0;
        end else if (hold_i && mode_i != band_q) begin
          state_d = ModeHold;
        end
      end

      // Long enough for hctl to enter hold on a stopped ck
      ModeHold: begin
        if (timer_q == TimerWidth'(HOLD_WAIT - 1)) begin
          timer_d = '0;
          band_d  = mode_i;
          if (trained_q[mode_i]) begin
            state_d = Ready;
          end else begin
            state_d     = Trim;
            trim_fail_d = 1'b0;
            timeout_d   = 1'b0;
          end
        end
      end

      // The present band is never trained here, so a mode request in hold can
      // only return to the other band, which runs on its stored codes. The
      // flags stay set until the next training.
      Fail: begin
        timer_d = '0;
        if (start_i) begin
          state_d     = Calibrate;
          trained_d   = '0;
          cal_fail_d  = 1'b0;
          trim_fail_d = 1'b0;
          timeout_d   = 1'b0;
        end else if (hold_i && trained_q[mode_i]) begin
          state_d = ModeHold;
        end
      end

      default: state_d = Reset;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Reset;
      timer_q     <= '0;
      band_q      <= 1'b0;
      trained_q   <= '0;
      cal_fail_q  <= 1'b0;
      trim_fail_q <= 1'b0;
      timeout_q   <= 1'b0;
      hold_q      <= 1'b1;
      free_q      <= 1'b0;
    end else begin
      state_q     <= state_d;
      timer_q     <= timer_d;
      band_q      <= band_d;
      trained_q   <= trained_d;
      cal_fail_q  <= cal_fail_d;
      trim_fail_q <= trim_fail_d;
      timeout_q   <= timeout_d;
      hold_q      <= hold_d;
      free_q      <= free_d;
    end
  end

  // hold and free leave from flops because hold also clears word12 directly
  assign hold_d = (state_d == Ready) ? hold_i : (state_d != Trim);
  assign free_d = (state_d == Trim) || (state_d == Freeze);

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign cal_start_o  = (state_q == Calibrate);
  assign trim_start_o = (state_q == Trim) && (timer_q == '0);
  assign den_o        = (state_q != Reset);
  assign free_o       = free_q;
  assign hold_o       = hold_q;
  assign band_o       = band_q;
  assign training_o   = (state_q == Trim) || (state_q == Freeze);
  assign state_o      = state_q;
  assign ready_o      = (state_q == Ready);
  assign cal_fail_o   = cal_fail_q;
  assign trim_fail_o  = trim_fail_q;
  assign timeout_o    = timeout_q;
  assign trained_o    = trained_q;

endmodule
