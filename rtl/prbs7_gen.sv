// =============================================================================
// prbs7_gen.sv    16-bit parallel PRBS7 generator
// =============================================================================

module prbs7_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic [6:0]  seed_i,
  input  logic        step_i,
  output logic [15:0] word_o
);

  // State bit 0 holds the newest bit, so bit 6 is b[n-7] and bit 5 is b[n-6].
  // word_o carries the next 16 bits of x^7 + x^6 + 1, bit 0 first in time.

  logic [6:0]  state_q, state_d;
  logic [6:0]  next_state;
  logic [15:0] word;

  always_comb begin
    next_state = state_q;
    for (int i = 0; i < 16; i++) begin
      word[i]    = next_state[6] ^ next_state[5];
      next_state = {next_state[5:0], word[i]};
    end
  end

  always_comb begin
    state_d = state_q;
    if (load_i)      state_d = seed_i;
    else if (step_i) state_d = next_state;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) state_q <= 7'h7f;
    else         state_q <= state_d;
  end

  assign word_o = word;

endmodule
