// =============================================================================
// prbs7_chk.sv    self-synchronising PRBS7 checker with counters
// =============================================================================

module prbs7_chk #(
  parameter int unsigned LOSS_ERRORS = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        valid_i,
  input  logic [15:0] word_i,
  output logic        locked_o,
  output logic [15:0] errors_o,
  output logic [31:0] bits_o,
  output logic [7:0]  slips_o
);

  logic        enable_q;
  logic        seeded_q, seeded_d;
  logic        locked_q, locked_d;
  logic [15:0] errors_q, errors_d;
  logic [31:0] bits_q, bits_d;
  logic [7:0]  slips_q, slips_d;
  logic        load, step;
  logic [15:0] expected;
  logic [15:0] difference;
  logic [4:0]  weight;

  // The generator is seeded from the newest seven bits of an unlocked word
  prbs7_gen u_gen (
    .clk_i,
    .rst_ni,
    .load_i (load),
    .seed_i ({word_i[9], word_i[10], word_i[11], word_i[12], word_i[13], word_i[14], word_i[15]}),
    .step_i (step),
    .word_o (expected)
  );

  assign difference = word_i ^ expected;

  always_comb begin
    weight = '0;
    for (int i = 0; i < 16; i++) weight = weight + 5'(difference[i]);
  end

  // ---------------------------------------------------------------------------
  // Lock and count
  // ---------------------------------------------------------------------------
  // A word that matches the prediction and is not all zero locks the checker.
  // In lock every word counts, except one with LOSS_ERRORS or more errors,
  // which is taken as the end of the pattern: it drops the lock and counts as
  // a slip instead.

  always_comb begin
    seeded_d = seeded_q;
    locked_d = locked_q;
    errors_d = errors_q;
    bits_d   = bits_q;
    slips_d  = slips_q;
    load     = 1'b0;
    step     = 1'b0;

    if (enable_i && !enable_q) begin
      seeded_d = 1'b0;
      locked_d = 1'b0;
      errors_d = '0;
      bits_d   = '0;
      slips_d  = '0;
    end else if (enable_i && valid_i) begin
      if (!locked_q) begin
        if (seeded_q && difference == '0 && word_i != '0) begin
          locked_d = 1'b1;
          step     = 1'b1;
          if (bits_q <= 32'hffff_ffef) bits_d = bits_q + 32'd16;
        end else begin
          seeded_d = 1'b1;
          load     = 1'b1;
        end
      end else if (weight >= 5'(LOSS_ERRORS)) begin
        locked_d = 1'b0;
        seeded_d = 1'b1;
        load     = 1'b1;
        if (slips_q != 8'hff) slips_d = slips_q + 1'b1;
      end else begin
        step = 1'b1;
        if (bits_q <= 32'hffff_ffef) bits_d = bits_q + 32'd16;
        if (errors_q <= 16'hffff - 16'(weight)) errors_d = errors_q + 16'(weight);
        else                                    errors_d = 16'hffff;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q <= 1'b0;
      seeded_q <= 1'b0;
      locked_q <= 1'b0;
      errors_q <= '0;
      bits_q   <= '0;
      slips_q  <= '0;
    end else begin
      enable_q <= enable_i;
      seeded_q <= seeded_d;
      locked_q <= locked_d;
      errors_q <= errors_d;
      bits_q   <= bits_d;
      slips_q  <= slips_d;
    end
  end

  assign locked_o = locked_q;
  assign errors_o = errors_q;
  assign bits_o   = bits_q;
  assign slips_o  = slips_q;

endmodule
