// =============================================================================
// ring_trim.sv    ring frequency trim by reciprocal counting
// =============================================================================

module ring_trim (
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
  // A window times a fixed count of div32 edges from its first edge, which
  // is good to one reference cycle however many edges it spans. div32
  // toggles every 16 ring periods, every two cycles at 4 GHz, so the target
  // spans of 256, 1,024 and 2,048 cycles hold 128, 512 and 1,024 edges. Band 1
  // counts half as many edges, so the targets and the resolution are the same
  // in both bands.

  localparam int unsigned Rings         = 2;
  localparam int unsigned SpanWidth     = 12;
  localparam int unsigned EdgeWidth     = 10;
  localparam int unsigned CoarseSpan    = 256;
  localparam int unsigned FineSpan      = 1024;
  localparam int unsigned FinalSpan     = 2048;
  localparam int unsigned GuardCycles   = 8;
  localparam int unsigned CoarseWindows = 6;
  localparam int unsigned FineWindows   = 4;
  localparam int unsigned FinalWindows  = 8;
  localparam int unsigned CoarseMid     = 8;
  localparam int unsigned FineMid       = 64;
  localparam int unsigned CoarseTrial   = 1;
  localparam int unsigned FineTrial     = 16;
  localparam int unsigned Near          = 8;
  localparam int unsigned FactorBits    = 7;

  typedef enum logic [2:0] {
    Idle,
    Guard,
    Measure,
    Evaluate,
    Multiply,
    Divide,
    Apply,
    Finish
  } state_e;

  typedef enum logic [1:0] {
    Coarse,
    Fine,
    Final
  } phase_e;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  // last_q and last_x_q hold the span and position of the older secant point,
  // and in the final phase the span and fine code of the best so far. first_q
  // marks the first point of a phase, and in the final phase a walk downwards.
  // moved_q marks a coarse field moved in the fine phase, and crossed_q a
  // final phase whose errors have changed sign.

  state_e                 state_q, state_d;
  phase_e                 phase_q, phase_d;
  logic [3:0]             timer_q, timer_d;
  logic [2:0]             window_q, window_d;
  logic                   select_q, select_d;
  logic                   band_q;
  logic                   done_q, done_d;
  logic                   fail_q, fail_d;

  logic [Rings-1:0]       level_q;
  logic [Rings-1:0]       running_q, running_d;
  logic [Rings-1:0]       counted_q, counted_d;
  logic [Rings-1:0]       settled_q, settled_d;
  logic [Rings-1:0]       ended_q, ended_d;
  logic [Rings-1:0]       first_q, first_d;
  logic [Rings-1:0]       moved_q, moved_d;
  logic [Rings-1:0]       crossed_q, crossed_d;
  logic [3:0]             coarse_q [Rings], coarse_d [Rings];
  logic [6:0]             fine_q   [Rings], fine_d   [Rings];
  logic [SpanWidth-1:0]   span_q   [Rings], span_d   [Rings];
  logic [EdgeWidth-1:0]   edges_q  [Rings], edges_d  [Rings];
  logic [SpanWidth-1:0]   last_q   [Rings], last_d   [Rings];
  logic [6:0]             last_x_q [Rings], last_x_d [Rings];

  logic [SpanWidth-1:0]   high_q, high_d;
  logic [FactorBits-1:0]  low_q, low_d;
  logic                   round_q, round_d;
  logic                   down_q, down_d;
  logic                   secant_q, secant_d;

  logic [Rings-1:0]       level_in;
  logic [Rings-1:0]       toggled;

  assign level_in = {fb_i, fa_i};
  assign toggled  = level_in ^ level_q;

  // ---------------------------------------------------------------------------
  // Start of a window
  // ---------------------------------------------------------------------------
  // Each span is loaded with minus its target at the first edge, so it ends
  // as the error in cycles, positive for a slow ring. It saturates at
  // SpanMax, 2,047 cycles beyond the target.

  localparam logic [SpanWidth-1:0] SpanMax = {1'b0, {(SpanWidth - 1){1'b1}}};

  logic [SpanWidth-1:0]   span_load;
  logic [EdgeWidth-1:0]   edge_load;

  always_comb begin
    unique case (phase_q)
      Coarse: begin
        span_load = SpanWidth'(-CoarseSpan);
        edge_load = band_q ? EdgeWidth'(CoarseSpan / 4 - 1) : EdgeWidth'(CoarseSpan / 2 - 1);
      end
      Fine: begin
        span_load = SpanWidth'(-FineSpan);
        edge_load = band_q ? EdgeWidth'(FineSpan / 4 - 1) : EdgeWidth'(FineSpan / 2 - 1);
      end
      default: begin
        span_load = SpanWidth'(-FinalSpan);
        edge_load = band_q ? EdgeWidth'(FinalSpan / 4 - 1) : EdgeWidth'(FinalSpan / 2 - 1);
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Point of the selected ring
  // ---------------------------------------------------------------------------
  // Both rings share one datapath and are evaluated one after the other.

  logic [3:0]             coarse_s;
  logic [6:0]             fine_s;
  logic [SpanWidth-1:0]   span_s;
  logic [SpanWidth-1:0]   last_s;
  logic [6:0]             last_x_s;
  logic [6:0]             position;
  logic [SpanWidth-1:0]   error_size;
  logic [SpanWidth:0]     rise;
  logic [SpanWidth-1:0]   rise_size;
  logic [7:0]             shift;
  logic [6:0]             shift_size;
  logic                   slow;
  logic                   close;
  logic                   slope_ok;
  logic                   at_end;

  always_comb begin
    coarse_s   = coarse_q[select_q];
    fine_s     = fine_q[select_q];
    span_s     = span_q[select_q];
    last_s     = last_q[select_q];
    last_x_s   = last_x_q[select_q];
    position   = (phase_q == Coarse) ? {3'b000, coarse_s} : fine_s;

    error_size = span_s[SpanWidth-1] ? -span_s : span_s;
    slow       = !span_s[SpanWidth-1] && span_s != '0;
    close      = error_size <= SpanWidth'(1);

    rise       = {span_s[SpanWidth-1], span_s} - {last_s[SpanWidth-1], last_s};
    rise_size  = rise[SpanWidth] ? SpanWidth'(-rise) : rise[SpanWidth-1:0];
    shift      = {1'b0, position} - {1'b0, last_x_s};
    shift_size = shift[7] ? 7'(-shift) : shift[6:0];

    // The span must grow with the code
    slope_ok   = (rise_size != '0) && (shift_size != '0) && (rise[SpanWidth] == shift[7]);

    at_end     = ({coarse_s, fine_s} == 11'd0 && slow) ||
                 ({coarse_s, fine_s} == 11'h7ff && span_s[SpanWidth-1]);
  end

  // ---------------------------------------------------------------------------
  // Secant step by shift and add
  // ---------------------------------------------------------------------------
  // Multiply forms error_size x shift_size in {high, low}, one bit a cycle.
  // Divide first checks that the quotient fits seven bits, then divides by
  // rise_size one bit a cycle into low and takes a last bit for rounding.
  // Both use the one adder.

  logic                   multiply;
  logic [SpanWidth:0]     dividend;
  logic [SpanWidth+1:0]   operand;
  logic [SpanWidth+1:0]   total;
  logic                   fits;

  always_comb begin
    multiply = (state_q == Multiply);
    if (multiply || timer_q == 4'd0) dividend = {1'b0, high_q};
    else                             dividend = {high_q, low_q[FactorBits-1] & (timer_q != 4'(FactorBits + 1))};
    if (multiply) operand = low_q[0] ? {2'b00, error_size} : '0;
    else          operand = ~{2'b00, rise_size};
    total = {1'b0, dividend} + operand + {{(SpanWidth + 1){1'b0}}, !multiply};
    fits  = !total[SpanWidth+1];
  end

  // ---------------------------------------------------------------------------
  // Final phase
  // ---------------------------------------------------------------------------
  // The estimate is measured first, then the code below and the code above,
  // so a tie keeps the estimate. The walk steps on towards the target while
  // every error so far has one sign, and otherwise from the best when it
  // lies at an edge and for as long as each code improves on it. A fine
  // carry that steps backwards cannot hold it (design review T1).

  logic [SpanWidth-1:0]   best_size;
  logic                   better;
  logic [6:0]             best_x;
  logic                   crossed;
  logic                   lower;
  logic                   walk;

  always_comb begin
    best_size = last_s[SpanWidth-1] ? -last_s : last_s;
    better    = (window_q == 3'd0) || (error_size < best_size);
    best_x    = better ? fine_s : last_x_s;
    crossed   = (span_s == '0) ||
                (window_q != 3'd0 && (crossed_q[select_q] || span_s[SpanWidth-1] != last_s[SpanWidth-1]));
    unique case (window_q)
      3'd0: begin
        lower = 1'b0;
        walk  = 1'b1;
      end
      3'd1: begin
        lower = better;
        walk  = 1'b1;
      end
      3'd2: begin
        lower = crossed ? first_q[select_q] && !better : !span_s[SpanWidth-1];
        walk  = better || lower || !crossed;
      end
      default: begin
        lower = first_q[select_q];
        walk  = better || !crossed;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Next code
  // ---------------------------------------------------------------------------
  // Apply moves the position by the step, rounded through the carry. In the
  // final phase the code moves one down from the estimate, two up, then three
  // down or one up, and one at a time after that. A step of one code or less
  // is within the resolution of a fine window, so it ends the fine phase.

  logic [8:0]             offset;
  logic                   carry;
  logic [8:0]             next;
  logic                   below;
  logic                   above;
  logic                   stop;

  always_comb begin
    offset = {{2{down_q}}, low_q ^ {FactorBits{down_q}}};
    carry  = down_q ^ round_q;
    if (state_q != Apply) begin
      carry = 1'b0;
      unique case (window_q)
        3'd0:    offset = 9'h1ff;
        3'd1:    offset = 9'd2;
        3'd2:    offset = lower ? 9'h1fd : 9'd1;
        default: offset = lower ? 9'h1ff : 9'd1;
      endcase
    end
    next  = {2'b00, position} + offset + {8'd0, carry};
    below = next[8];
    above = !next[8] && (phase_q == Coarse ? next[7:4] != 4'd0 : next[7]);
    stop  = low_q[FactorBits-1:1] == '0 && !(low_q[0] && round_q) && (secant_q || (!low_q[0] && !round_q));
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  logic                   advance;

  always_comb begin
    state_d   = state_q;
    phase_d   = phase_q;
    timer_d   = timer_q;
    window_d  = window_q;
    select_d  = select_q;
    done_d    = done_q;
    fail_d    = fail_q;
    running_d = running_q;
    counted_d = counted_q;
    settled_d = settled_q;
    ended_d   = ended_q;
    first_d   = first_q;
    moved_d   = moved_q;
    crossed_d = crossed_q;
    high_d    = high_q;
    low_d     = low_q;
    round_d   = round_q;
    down_d    = down_q;
    secant_d  = secant_q;
    advance   = 1'b0;

    for (int r = 0; r < Rings; r++) begin
      coarse_d[r] = coarse_q[r];
      fine_d[r]   = fine_q[r];
      span_d[r]   = span_q[r];
      edges_d[r]  = edges_q[r];
      last_d[r]   = last_q[r];
      last_x_d[r] = last_x_q[r];
    end

    unique case (state_q)
      Idle: begin
        if (start_i) begin
          state_d   = Guard;
          phase_d   = Coarse;
          timer_d   = '0;
          window_d  = '0;
          settled_d = '0;
          ended_d   = '0;
          first_d   = '1;
          done_d    = 1'b0;
          fail_d    = 1'b0;
          for (int r = 0; r < Rings; r++) begin
            coarse_d[r] = 4'(CoarseMid);
            fine_d[r]   = 7'(FineMid);
          end
        end
      end

      // New codes and the synchroniser settle before the window opens. A
      // change of phase is taken on the first cycle.
      Guard: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == 4'd0) begin
          unique case (phase_q)
            Coarse: begin
              if (&settled_q || window_q == 3'(CoarseWindows)) begin
                phase_d   = Fine;
                window_d  = '0;
                settled_d = ended_q;
                first_d   = '1;
                moved_d   = '0;
                for (int r = 0; r < Rings; r++) fine_d[r] = 7'(FineMid);
              end
            end

            // A ring whose coarse field has moved takes two more windows.
            // The final phase starts on the estimate, kept one code inside
            // the fine field so that both neighbours exist.
            Fine: begin
              if (&settled_q || window_q == 3'(FineWindows + 2) ||
                  (window_q == 3'(FineWindows) && (moved_q & ~settled_q) == '0)) begin
                phase_d   = Final;
                window_d  = '0;
                settled_d = ended_q;
                for (int r = 0; r < Rings; r++) begin
                  if (!ended_q[r] && fine_q[r] == 7'd0)   fine_d[r] = 7'd1;
                  if (!ended_q[r] && fine_q[r] == 7'd127) fine_d[r] = 7'd126;
                end
              end
            end

            default: begin
              if (&settled_q) state_d = Finish;
            end
          endcase

          // A ring measured at an end of the range has failed and keeps that
          // code, the nearest it can reach, while the other trims on
          if (&ended_q) state_d = Finish;
        end else if (timer_q == 4'(GuardCycles - 1)) begin
          state_d   = Measure;
          running_d = '0;
          counted_d = settled_q;
          for (int r = 0; r < Rings; r++) span_d[r] = '0;
        end
      end

      // A ring that never toggles saturates its span and reads as slow
      Measure: begin
        for (int r = 0; r < Rings; r++) begin
          if (!counted_q[r]) begin
            if (toggled[r] && !running_q[r]) begin
              running_d[r] = 1'b1;
              span_d[r]    = span_load;
              edges_d[r]   = edge_load;
            end else begin
              if (span_q[r] == SpanMax) counted_d[r] = 1'b1;
              else                      span_d[r]    = span_q[r] + 1'b1;
              if (toggled[r]) begin
                if (edges_q[r] == '0) counted_d[r] = 1'b1;
                else                  edges_d[r]   = edges_q[r] - 1'b1;
              end
            end
          end
        end
        if (&counted_d) begin
          state_d  = Evaluate;
          select_d = 1'b0;
        end
      end

      Evaluate: begin
        down_d  = slow;
        round_d = 1'b0;
        if (settled_q[select_q]) begin
          advance = 1'b1;
        end else if (at_end) begin
          ended_d[select_q]   = 1'b1;
          settled_d[select_q] = 1'b1;
          advance             = 1'b1;
        end else if (phase_q == Final) begin
          advance = 1'b1;
          first_d[select_q]   = lower;
          crossed_d[select_q] = crossed;
          if (better) begin
            last_d[select_q]   = span_s;
            last_x_d[select_q] = fine_s;
          end
          if (walk && !below && !above && window_q != 3'(FinalWindows - 1)) begin
            fine_d[select_q] = next[6:0];
          end else begin
            fine_d[select_q]    = best_x;
            settled_d[select_q] = 1'b1;
          end

        // A trial step on the first point of a phase unless it is already
        // within a cycle, no step on no error, a single step where the slope
        // is flat or falls, the secant otherwise
        end else if (first_q[select_q] || error_size == '0) begin
          state_d  = Apply;
          secant_d = 1'b0;
          if (close)                low_d = '0;
          else if (phase_q == Fine) low_d = FactorBits'(FineTrial);
          else                      low_d = FactorBits'(CoarseTrial);
        end else if (!slope_ok) begin
          state_d  = Apply;
          secant_d = 1'b0;
          low_d    = FactorBits'(1);
        end else begin
          state_d  = Multiply;
          secant_d = 1'b1;
          timer_d  = '0;
          high_d   = '0;
          low_d    = shift_size;
        end
      end

      Multiply: begin
        timer_d = timer_q + 1'b1;
        high_d  = total[SpanWidth:1];
        low_d   = {total[0], low_q[FactorBits-1:1]};
        if (timer_q == 4'(FactorBits - 1)) begin
          state_d = Divide;
          timer_d = '0;
        end
      end

      // A quotient of 128 or more is cut to 127, which leaves either field
      Divide: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == 4'd0) begin
          if (fits) begin
            state_d = Apply;
            low_d   = '1;
          end
        end else if (timer_q == 4'(FactorBits + 1)) begin
          state_d = Apply;
          round_d = fits;
        end else begin
          high_d = fits ? total[SpanWidth-1:0] : dividend[SpanWidth-1:0];
          low_d  = {low_q[FactorBits-2:0], fits};
        end
      end

      Apply: begin
        advance = 1'b1;
        if (phase_q == Coarse) begin
          // A step back onto the last point means that the two bracket the
          // target, so the coarse field settles on the nearer of them
          if (below)      coarse_d[select_q] = 4'd0;
          else if (above) coarse_d[select_q] = 4'd15;
          else            coarse_d[select_q] = next[3:0];
          settled_d[select_q] = (coarse_d[select_q] == coarse_s) ||
                                (!first_q[select_q] && coarse_d[select_q] == last_x_s[3:0]);
          last_d[select_q]    = span_s;
          last_x_d[select_q]  = position;
          first_d[select_q]   = 1'b0;
        end else begin
          // A point close to the stored one gives a slope of little more
          // than the count noise, so the older point is kept then
          if (first_q[select_q] || shift_size >= 7'(Near)) begin
            last_d[select_q]   = span_s;
            last_x_d[select_q] = position;
          end
          first_d[select_q]   = 1'b0;
          settled_d[select_q] = stop;

          // An estimate beyond the fine field moves the coarse field by one
          // and starts the fine field again from its middle, once only, so
          // that a gap between two coarse values cannot keep it moving
          if (below && !stop && !moved_q[select_q] && coarse_s != 4'd0) begin
            coarse_d[select_q] = coarse_s - 1'b1;
            fine_d[select_q]   = 7'(FineMid);
            first_d[select_q]  = 1'b1;
            moved_d[select_q]  = 1'b1;
          end else if (above && !stop && !moved_q[select_q] && coarse_s != 4'd15) begin
            coarse_d[select_q] = coarse_s + 1'b1;
            fine_d[select_q]   = 7'(FineMid);
            first_d[select_q]  = 1'b1;
            moved_d[select_q]  = 1'b1;
          end else if (below) begin
            fine_d[select_q] = 7'd0;
          end else if (above) begin
            fine_d[select_q] = 7'd127;
          end else begin
            fine_d[select_q] = next[6:0];
          end
        end
      end

      Finish: begin
        state_d = Idle;
        done_d  = 1'b1;
        fail_d  = |ended_q;
      end

      default: state_d = Idle;
    endcase

    // Second ring, then the next window
    if (advance) begin
      select_d = !select_q;
      if (!select_q) begin
        state_d  = Evaluate;
      end else begin
        state_d  = Guard;
        timer_d  = '0;
        window_d = window_q + 1'b1;
      end
    end

    // A sequencer time-out stops the search where it stands, codes kept
    if (abort_i) begin
      state_d = Idle;
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Flip-flops
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      phase_q   <= Coarse;
      timer_q   <= '0;
      window_q  <= '0;
      select_q  <= 1'b0;
      band_q    <= 1'b0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
      level_q   <= '0;
      running_q <= '0;
      counted_q <= '0;
      settled_q <= '0;
      ended_q   <= '0;
      first_q   <= '1;
      moved_q   <= '0;
      crossed_q <= '0;
      high_q    <= '0;
      low_q     <= '0;
      round_q   <= 1'b0;
      down_q    <= 1'b0;
      secant_q  <= 1'b0;
      for (int r = 0; r < Rings; r++) begin
        coarse_q[r] <= 4'(CoarseMid);
        fine_q[r]   <= 7'(FineMid);
        span_q[r]   <= '0;
        edges_q[r]  <= '0;
        last_q[r]   <= '0;
        last_x_q[r] <= '0;
      end
    end else begin
      state_q   <= state_d;
      phase_q   <= phase_d;
      timer_q   <= timer_d;
      window_q  <= window_d;
      select_q  <= select_d;
      done_q    <= done_d;
      fail_q    <= fail_d;
      level_q   <= level_in;
      running_q <= running_d;
      counted_q <= counted_d;
      settled_q <= settled_d;
      ended_q   <= ended_d;
      first_q   <= first_d;
      moved_q   <= moved_d;
      crossed_q <= crossed_d;
      high_q    <= high_d;
      low_q     <= low_d;
      round_q   <= round_d;
      down_q    <= down_d;
      secant_q  <= secant_d;
      if (state_q == Idle && start_i) band_q <= band_i;
      for (int r = 0; r < Rings; r++) begin
        coarse_q[r] <= coarse_d[r];
        fine_q[r]   <= fine_d[r];
        span_q[r]   <= span_d[r];
        edges_q[r]  <= edges_d[r];
        last_q[r]   <= last_d[r];
        last_x_q[r] <= last_x_d[r];
      end
    end
  end

  assign code_a_o = {coarse_q[0], fine_q[0]};
  assign code_b_o = {coarse_q[1], fine_q[1]};
  assign done_o   = done_q;
  assign fail_o   = fail_q;

endmodule
