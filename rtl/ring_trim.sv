// =============================================================================
// ring_trim.sv    ring frequency trim against the reference
// =============================================================================

module ring_trim #(
  parameter int unsigned COARSE_WINDOW = 250,
  parameter int unsigned FINE_WINDOW   = 1000,
  parameter int unsigned FINAL_WINDOW  = 4000,
  parameter int unsigned GUARD         = 16
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic        band_i,
  input  logic        fa_i,
  input  logic        fb_i,
  output logic [10:0] code_a_o,
  output logic [10:0] code_b_o,
  output logic        done_o,
  output logic        fail_o
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // div32 toggles every 16 ring periods, so both edges give 2 f / 16 counts a
  // second. At 4 GHz against 500 MHz that is half a count a cycle. Band 1 runs
  // at 2 GHz and doubles every window, so the targets are the same in both bands.

  localparam int unsigned Rings        = 2;
  localparam int unsigned CountWidth   = 15;
  localparam int unsigned TimerWidth   = 15;
  localparam int unsigned MaxIter      = 6;
  localparam int unsigned FinalCodes   = 5;
  localparam int unsigned QuotientCap  = 64;
  localparam int unsigned DivideCycles = QuotientCap + 2;
  localparam int          CoarseLimit  = 4;
  localparam int          FineLimit    = 64;
  localparam int          FineTrial    = 16;
  localparam int          FineMid      = 64;
  localparam int          CoarseMid    = 8;
  localparam int          CoarseShifts = 2;

  typedef enum logic [2:0] {
    Idle,
    Guard,
    Count,
    Setup,
    Divide,
    Apply,
    Finish
  } state_e;

  typedef enum logic [1:0] {
    Coarse,
    Fine,
    Final
  } phase_e;

  typedef logic signed [CountWidth+1:0] error_t;
  typedef logic signed [CountWidth+8:0] product_t;

  state_e                 state_q, state_d;
  phase_e                 phase_q, phase_d;
  logic [TimerWidth-1:0]  timer_q, timer_d;
  logic [3:0]             iter_q, iter_d;
  logic [2:0]             candidate_q, candidate_d;
  logic [6:0]             divide_q, divide_d;
  logic                   band_q;
  logic                   fail_q, fail_d;
  logic                   done_q, done_d;

  logic [Rings-1:0]       level_q;
  logic [Rings-1:0]       level_in;
  logic [Rings-1:0]       settled_q, settled_d;
  logic [Rings-1:0]       ended_q, ended_d;
  logic [Rings-1:0]       first_q, first_d;
  logic [3:0]             coarse_q   [Rings], coarse_d   [Rings];
  logic [6:0]             fine_q     [Rings], fine_d     [Rings];
  logic [1:0]             shifts_q   [Rings], shifts_d   [Rings];
  logic [CountWidth-1:0]  count_q    [Rings], count_d    [Rings];
  logic [CountWidth-1:0]  previous_q [Rings], previous_d [Rings];
  logic signed [7:0]      last_x_q   [Rings], last_x_d   [Rings];
  logic [CountWidth-1:0]  best_q     [Rings], best_d     [Rings];
  logic [6:0]             best_fine_q[Rings], best_fine_d[Rings];
  product_t               remain_q   [Rings], remain_d   [Rings];
  product_t               divisor_q  [Rings], divisor_d  [Rings];
  logic [6:0]             quotient_q [Rings], quotient_d [Rings];
  logic                   negative_q [Rings], negative_d [Rings];
  logic                   fallback_q [Rings], fallback_d [Rings];

  logic [TimerWidth-1:0]  window;
  logic [CountWidth-1:0]  target;

  assign level_in = {fb_i, fa_i};

  // ---------------------------------------------------------------------------
  // Window and target of the present phase
  // ---------------------------------------------------------------------------

  always_comb begin
    unique case (phase_q)
      Coarse:  window = TimerWidth'(COARSE_WINDOW);
      Fine:    window = TimerWidth'(FINE_WINDOW);
      default: window = TimerWidth'(FINAL_WINDOW);
    endcase
    target = CountWidth'(window >> 1);
    if (band_q) window = window << 1;
  end

  // ---------------------------------------------------------------------------
  // Per-ring arithmetic
  // ---------------------------------------------------------------------------

  typedef logic signed [9:0] step_t;

  error_t             error      [Rings];
  error_t             slope      [Rings];
  error_t             best_error [Rings];
  logic signed [7:0]  position   [Rings];
  logic signed [7:0]  dx         [Rings];
  product_t           numerator  [Rings];
  step_t              step       [Rings];
  step_t              next       [Rings];
  logic [Rings-1:0]   slow;
  logic [Rings-1:0]   at_end;

  always_comb begin
    for (int r = 0; r < Rings; r++) begin
      error[r]      = error_t'(target) - error_t'(count_q[r]);
      slow[r]       = error[r] > 0;
      slope[r]      = error_t'(count_q[r]) - error_t'(previous_q[r]);
      best_error[r] = abs_error(error_t'(target) - error_t'(best_q[r]));
      position[r]   = (phase_q == Coarse) ? 8'(coarse_q[r]) : 8'(fine_q[r]);
      dx[r]         = position[r] - last_x_q[r];
      numerator[r]  = product_t'(error[r]) * product_t'(dx[r]);
      at_end[r]     = ({coarse_q[r], fine_q[r]} == 11'd0 && slow[r]) ||
                      ({coarse_q[r], fine_q[r]} == 11'h7ff && error[r] < 0);

      // Secant step, a single step where the slope is unusable, a trial step on
      // the first point of a phase
      if (fallback_q[r])     step[r] = slow[r] ? -step_t'(1) : step_t'(1);
      else if (negative_q[r]) step[r] = -step_t'(quotient_q[r]);
      else                   step[r] = step_t'(quotient_q[r]);
      if (first_q[r]) begin
        if (error[r] == 0)        step[r] = '0;
        else if (phase_q == Fine) step[r] = slow[r] ? -step_t'(FineTrial) : step_t'(FineTrial);
        else                      step[r] = slow[r] ? -step_t'(1) : step_t'(1);
      end
      if (phase_q == Coarse) begin
        if (step[r] >  step_t'(CoarseLimit)) step[r] =  step_t'(CoarseLimit);
        if (step[r] < -step_t'(CoarseLimit)) step[r] = -step_t'(CoarseLimit);
      end else begin
        if (step[r] >  step_t'(FineLimit))   step[r] =  step_t'(FineLimit);
        if (step[r] < -step_t'(FineLimit))   step[r] = -step_t'(FineLimit);
      end
      next[r] = step_t'(position[r]) + step[r];
    end
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  // Each window ends in three steps. Setup forms the operands of
  // round(error * dx / dcount), the secant step from the last two points, and
  // Divide finds it by repeated subtraction for both rings at once. Apply moves
  // the code and marks a ring settled when the step is zero.

  always_comb begin
    state_d     = state_q;
    phase_d     = phase_q;
    timer_d     = timer_q;
    iter_d      = iter_q;
    candidate_d = candidate_q;
    divide_d    = divide_q;
    settled_d   = settled_q;
    ended_d     = ended_q;
    first_d     = first_q;
    fail_d      = fail_q;
    done_d      = done_q;

    for (int r = 0; r < Rings; r++) begin
      coarse_d[r]    = coarse_q[r];
      fine_d[r]      = fine_q[r];
      shifts_d[r]    = shifts_q[r];
      count_d[r]     = count_q[r];
      previous_d[r]  = previous_q[r];
      last_x_d[r]    = last_x_q[r];
      best_d[r]      = best_q[r];
      best_fine_d[r] = best_fine_q[r];
      remain_d[r]    = remain_q[r];
      divisor_d[r]   = divisor_q[r];
      quotient_d[r]  = quotient_q[r];
      negative_d[r]  = negative_q[r];
      fallback_d[r]  = fallback_q[r];
    end

    unique case (state_q)
      Idle: begin
        if (start_i) begin
          state_d   = Guard;
          phase_d   = Coarse;
          timer_d   = '0;
          iter_d    = '0;
          settled_d = '0;
          ended_d   = '0;
          first_d   = '1;
          fail_d    = 1'b0;
          done_d    = 1'b0;
          for (int r = 0; r < Rings; r++) begin
            coarse_d[r] = 4'(CoarseMid);
            fine_d[r]   = 7'(FineMid);
            shifts_d[r] = '0;
          end
        end
      end

      // Let the new codes and the synchroniser settle before counting
      Guard: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(GUARD - 1)) begin
          state_d = Count;
          timer_d = '0;
          for (int r = 0; r < Rings; r++) count_d[r] = '0;
        end
      end

      // Both edges of each div32 output
      Count: begin
        timer_d = timer_q + 1'b1;
        for (int r = 0; r < Rings; r++) begin
          if (level_in[r] != level_q[r]) count_d[r] = count_q[r] + 1'b1;
        end
        if (timer_q == window - 1'b1) state_d = Setup;
      end

      // Counts fall as the code rises. A flat or rising pair of points gives no
      // usable slope, so the ring then takes a single step.
      Setup: begin
        state_d  = Divide;
        divide_d = '0;
        for (int r = 0; r < Rings; r++) begin
          fallback_d[r] = (dx[r] == 0) || (slope[r] == 0) || ((slope[r] < 0) == (dx[r] < 0));
          negative_d[r] = (numerator[r] < 0) != (slope[r] < 0);
          remain_d[r]   = (abs_product(numerator[r]) <<< 1) + abs_product(product_t'(slope[r]));
          divisor_d[r]  = abs_product(product_t'(slope[r])) <<< 1;
          quotient_d[r] = '0;
        end
      end

      Divide: begin
        divide_d = divide_q + 1'b1;
        for (int r = 0; r < Rings; r++) begin
          if (remain_q[r] >= divisor_q[r] && quotient_q[r] < 7'(QuotientCap) && divisor_q[r] != 0) begin
            remain_d[r]   = remain_q[r] - divisor_q[r];
            quotient_d[r] = quotient_q[r] + 1'b1;
          end
        end
        if (divide_q == 7'(DivideCycles - 1)) state_d = Apply;
      end

      Apply: begin
        state_d = Guard;
        timer_d = '0;
        iter_d  = iter_q + 1'b1;
        for (int r = 0; r < Rings; r++) begin
          unique case (phase_q)
            Coarse: begin
              if (!settled_q[r]) begin
                previous_d[r] = count_q[r];
                last_x_d[r]   = position[r];
                first_d[r]    = 1'b0;
                if (next[r] < 0)       coarse_d[r] = 4'd0;
                else if (next[r] > 15) coarse_d[r] = 4'd15;
                else                   coarse_d[r] = 4'(next[r]);
                if (coarse_d[r] == coarse_q[r]) settled_d[r] = 1'b1;
              end
            end

            // A point close to the last one gives a slope of little more than
            // count noise, so the secant keeps its older point then
            Fine: begin
              if (!settled_q[r]) begin
                if (first_q[r] || dx[r] >= 8'sd8 || dx[r] <= -8'sd8) begin
                  previous_d[r] = count_q[r];
                  last_x_d[r]   = position[r];
                end
                first_d[r]    = 1'b0;
                // A target beyond the fine field moves the coarse field by one
                // and starts the fine field again from its middle
                if (next[r] < 0 && fine_q[r] == 7'd0 && coarse_q[r] != 4'd0 &&
                    shifts_q[r] != 2'(CoarseShifts)) begin
                  coarse_d[r] = coarse_q[r] - 1'b1;
                  fine_d[r]   = 7'(FineMid);
                  shifts_d[r] = shifts_q[r] + 1'b1;
                  first_d[r]  = 1'b1;
                end else if (next[r] > 127 && fine_q[r] == 7'd127 && coarse_q[r] != 4'd15 &&
                             shifts_q[r] != 2'(CoarseShifts)) begin
                  coarse_d[r] = coarse_q[r] + 1'b1;
                  fine_d[r]   = 7'(FineMid);
                  shifts_d[r] = shifts_q[r] + 1'b1;
                  first_d[r]  = 1'b1;
                end else begin
                  if (next[r] < 0)        fine_d[r] = 7'd0;
                  else if (next[r] > 127) fine_d[r] = 7'd127;
                  else                    fine_d[r] = 7'(next[r]);
                  if (!first_q[r] && step_t'(fine_d[r]) - step_t'(fine_q[r]) <= 2 &&
                      step_t'(fine_d[r]) - step_t'(fine_q[r]) >= -2) settled_d[r] = 1'b1;
                end
              end
            end

            default: begin
              if (candidate_q == 3'd0 || abs_error(error[r]) < best_error[r]) begin
                best_d[r]      = count_q[r];
                best_fine_d[r] = fine_q[r];
              end
              fine_d[r] = fine_q[r] + 1'b1;
            end
          endcase
        end

        // Phase changes
        unique case (phase_q)
          Coarse: begin
            if (&settled_d || iter_q == 4'(MaxIter - 1)) begin
              phase_d   = Fine;
              iter_d    = '0;
              settled_d = '0;
              first_d   = '1;
              for (int r = 0; r < Rings; r++) fine_d[r] = 7'(FineMid);
            end
          end

          Fine: begin
            if (&settled_d || iter_q == 4'(2 * MaxIter - 1)) begin
              phase_d     = Final;
              iter_d      = '0;
              candidate_d = '0;
              for (int r = 0; r < Rings; r++) begin
                if (fine_d[r] < 7'd2)        fine_d[r] = 7'd0;
                else if (fine_d[r] > 7'd125) fine_d[r] = 7'd123;
                else                         fine_d[r] = fine_d[r] - 7'd2;
              end
            end
          end

          default: begin
            candidate_d = candidate_q + 1'b1;
            if (candidate_q == 3'(FinalCodes - 1)) begin
              state_d = Finish;
              for (int r = 0; r < Rings; r++) fine_d[r] = best_fine_d[r];
            end
          end
        endcase

        // A ring measured at an end of the range has failed. It is held on
        // that end code, the nearest it can reach, while the other ring trims
        // on, and the search stops as soon as both have failed.
        ended_d = ended_q | at_end;
        for (int r = 0; r < Rings; r++) begin
          if (ended_d[r]) begin
            coarse_d[r]  = coarse_q[r];
            fine_d[r]    = fine_q[r];
            settled_d[r] = 1'b1;
          end
        end
        if (&ended_d) state_d = Finish;
      end

      Finish: begin
        done_d  = 1'b1;
        fail_d  = |ended_q;
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase

    // A sequencer time-out stops the search where it stands, codes kept
    if (abort_i) begin
      state_d = Idle;
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end
  end

  function automatic product_t abs_product(product_t value);
    return value < 0 ? -value : value;
  endfunction

  function automatic error_t abs_error(error_t value);
    return value < 0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      phase_q     <= Coarse;
      timer_q     <= '0;
      iter_q      <= '0;
      candidate_q <= '0;
      divide_q    <= '0;
      band_q      <= 1'b0;
      settled_q   <= '0;
      ended_q     <= '0;
      first_q     <= '1;
      fail_q      <= 1'b0;
      done_q      <= 1'b0;
      level_q     <= '0;
      for (int r = 0; r < Rings; r++) begin
        coarse_q[r]    <= 4'(CoarseMid);
        fine_q[r]      <= 7'(FineMid);
        shifts_q[r]    <= '0;
        count_q[r]     <= '0;
        previous_q[r]  <= '0;
        last_x_q[r]    <= '0;
        best_q[r]      <= '0;
        best_fine_q[r] <= '0;
        remain_q[r]    <= '0;
        divisor_q[r]   <= '0;
        quotient_q[r]  <= '0;
        negative_q[r]  <= 1'b0;
        fallback_q[r]  <= 1'b1;
      end
    end else begin
      state_q     <= state_d;
      phase_q     <= phase_d;
      timer_q     <= timer_d;
      iter_q      <= iter_d;
      candidate_q <= candidate_d;
      divide_q    <= divide_d;
      settled_q   <= settled_d;
      ended_q     <= ended_d;
      first_q     <= first_d;
      fail_q      <= fail_d;
      done_q      <= done_d;
      level_q     <= level_in;
      if (state_q == Idle && start_i) band_q <= band_i;
      for (int r = 0; r < Rings; r++) begin
        coarse_q[r]    <= coarse_d[r];
        fine_q[r]      <= fine_d[r];
        shifts_q[r]    <= shifts_d[r];
        count_q[r]     <= count_d[r];
        previous_q[r]  <= previous_d[r];
        last_x_q[r]    <= last_x_d[r];
        best_q[r]      <= best_d[r];
        best_fine_q[r] <= best_fine_d[r];
        remain_q[r]    <= remain_d[r];
        divisor_q[r]   <= divisor_d[r];
        quotient_q[r]  <= quotient_d[r];
        negative_q[r]  <= negative_d[r];
        fallback_q[r]  <= fallback_d[r];
      end
    end
  end

  assign code_a_o = {coarse_q[0], fine_q[0]};
  assign code_b_o = {coarse_q[1], fine_q[1]};
  assign done_o   = done_q;
  assign fail_o   = fail_q;

endmodule
