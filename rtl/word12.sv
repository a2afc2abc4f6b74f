// =============================================================================
// word12.sv    byte pairs at bclk into 16-bit words
// =============================================================================

module word12 (
  input  logic        bclk_i,
  input  logic        rst_ni,
  input  logic        hold_i,
  input  logic [7:0]  q_i,
  output logic [15:0] word_o,
  output logic        write_o
);

  // q0..q7 change on the falling edge of bclk, so they are taken on its rising
  // edge. The first byte after a hold carries seven bits from before the
  // restart and is dropped. The FIFO takes the word at the same edge as its
  // high byte, so no word waits for a bclk edge that a hold may never give.

  typedef enum logic [1:0] {
    Drop,
    Low,
    High
  } phase_e;

  phase_e     phase_q;
  logic [7:0] low_q;
  logic       clear_n;

  // Timing exception: hold clears the byte phase asynchronously and is released
  // while bclk is stopped, because hctl holds ck until ring A's first edge.
  assign clear_n = rst_ni && !hold_i;

  always_ff @(posedge bclk_i or negedge clear_n) begin
    if (!clear_n) begin
      phase_q <= Drop;
    end else begin
      unique case (phase_q)
        Drop:    phase_q <= Low;
        Low:     phase_q <= High;
        default: phase_q <= Low;
      endcase
    end
  end

  always_ff @(posedge bclk_i or negedge rst_ni) begin
    if (!rst_ni)              low_q <= '0;
    else if (phase_q == Low)  low_q <= q_i;
  end

  assign word_o  = {q_i, low_q};
  assign write_o = (phase_q == High);

endmodule
