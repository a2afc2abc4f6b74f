// =============================================================================
// rx_logic.sv    receive lane logic on the reference clock
// =============================================================================

module rx_logic #(
  parameter int unsigned CAL_TIMEOUT  = 4096,
  parameter int unsigned TRIM_TIMEOUT = 131071
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Lane controls
  output logic        hold_o,
  output logic        free_o,
  output logic        cal_o,
  output logic        den_o,
  output logic        band_o,
  output logic [5:0]  t_o,
  output logic [10:0] ca_o,
  output logic [10:0] cb_o,

  // Lane outputs
  input  logic        cmp_i,
  input  logic        fa_i,
  input  logic        fb_i,
  input  logic        bclk_i,
  input  logic [7:0]  q_i,

  // Register bus
  input  logic        req_i,
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,

  // Words on clk_ref
  output logic [15:0] word_o,
  output logic        word_valid_o
);

  logic        cmp_sync, fa_sync, fb_sync;
  logic        start, hold_request, mode, prbs_en;
  logic [5:0]  trim_reg;
  logic [10:0] code_a_reg [2];
  logic [10:0] code_b_reg [2];
  logic        cal_start, cal_abort, cal_busy, cal_done, cal_fail;
  logic [5:0]  cal_trim;
  logic        trim_start, trim_abort, trim_done, trim_fail;
  logic [10:0] trim_code_a, trim_code_b;
  logic        training, trim_we, code_we;
  logic [3:0]  state;
  logic        ready, seq_cal_fail, seq_trim_fail, timeout;
  logic [1:0]  trained;
  logic        hold;
  logic [15:0] bclk_word;
  logic        bclk_write;
  logic        overflow;
  logic        prbs_locked;
  logic [15:0] prbs_errors;
  logic [31:0] prbs_bits;
  logic [7:0]  prbs_slips;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  sync2 #(.WIDTH(3)) u_sync (
    .clk_i,
    .rst_ni,
    .d_i    ({cmp_i, fa_i, fb_i}),
    .q_o    ({cmp_sync, fa_sync, fb_sync})
  );

  // ---------------------------------------------------------------------------
  // Registers and sequencer
  // ---------------------------------------------------------------------------

  rx_regs u_regs (
    .clk_i,
    .rst_ni,
    .req_i,
    .we_i,
    .addr_i,
    .wdata_i,
    .rdata_o,
    .state_i       (state),
    .ready_i       (ready),
    .cal_fail_i    (seq_cal_fail),
    .trim_fail_i   (seq_trim_fail),
    .timeout_i     (timeout),
    .band_i        (band_o),
    .trained_i     (trained),
    .overflow_i    (overflow),
    .prbs_locked_i (prbs_locked),
    .prbs_errors_i (prbs_errors),
    .prbs_bits_i   (prbs_bits),
    .prbs_slips_i  (prbs_slips),
    .trim_we_i     (trim_we),
    .trim_i        (cal_trim),
    .code_we_i     (code_we),
    .code_band_i   (band_o),
    .code_a_i      (trim_code_a),
    .code_b_i      (trim_code_b),
    .start_o       (start),
    .hold_o        (hold_request),
    .mode_o        (mode),
    .prbs_en_o     (prbs_en),
    .trim_o        (trim_reg),
    .code_a_o      (code_a_reg),
    .code_b_o      (code_b_reg)
  );

  rx_seq #(
    .CAL_TIMEOUT  (CAL_TIMEOUT),
    .TRIM_TIMEOUT (TRIM_TIMEOUT)
  ) u_seq (
    .clk_i,
    .rst_ni,
    .start_i      (start),
    .hold_i       (hold_request),
    .mode_i       (mode),
    .cal_start_o  (cal_start),
    .cal_abort_o  (cal_abort),
    .cal_done_i   (cal_done),
    .cal_fail_i   (cal_fail),
    .trim_start_o (trim_start),
    .trim_abort_o (trim_abort),
    .trim_done_i  (trim_done),
    .trim_fail_i  (trim_fail),
    .den_o,
    .free_o,
    .hold_o       (hold),
    .band_o,
    .training_o   (training),
    .trim_we_o    (trim_we),
    .code_we_o    (code_we),
    .state_o      (state),
    .ready_o      (ready),
    .cal_fail_o   (seq_cal_fail),
    .trim_fail_o  (seq_trim_fail),
    .timeout_o    (timeout),
    .trained_o    (trained)
  );

  // ---------------------------------------------------------------------------
  // Offset calibration and ring trim
  // ---------------------------------------------------------------------------

  offset_cal u_offset_cal (
    .clk_i,
    .rst_ni,
    .start_i (cal_start),
    .abort_i (cal_abort),
    .cmp_i   (cmp_sync),
    .cal_o   (cal_busy),
    .trim_o  (cal_trim),
    .done_o  (cal_done),
    .fail_o  (cal_fail)
  );

  ring_trim u_ring_trim (
    .clk_i,
    .rst_ni,
    .start_i  (trim_start),
    .abort_i  (trim_abort),
    .band_i   (band_o),
    .fa_i     (fa_sync),
    .fb_i     (fb_sync),
    .code_a_o (trim_code_a),
    .code_b_o (trim_code_b),
    .done_o   (trim_done),
    .fail_o   (trim_fail)
  );

  assign hold_o = hold;
  assign cal_o  = cal_busy;
  assign t_o    = cal_busy ? cal_trim : trim_reg;
  assign ca_o   = training ? trim_code_a : code_a_reg[band_o];
  assign cb_o   = training ? trim_code_b : code_b_reg[band_o];

  // ---------------------------------------------------------------------------
  // Words
  // ---------------------------------------------------------------------------

  word12 u_word12 (
    .bclk_i,
    .rst_ni,
    .hold_i  (hold),
    .q_i,
    .word_o  (bclk_word),
    .write_o (bclk_write)
  );

  word_fifo u_fifo (
    .wclk_i     (bclk_i),
    .write_i    (bclk_write),
    .wdata_i    (bclk_word),
    .clk_i,
    .rst_ni,
    .rdata_o    (word_o),
    .valid_o    (word_valid_o),
    .overflow_o (overflow)
  );

  prbs7_chk u_prbs7_chk (
    .clk_i,
    .rst_ni,
    .enable_i (prbs_en),
    .valid_i  (word_valid_o),
    .word_i   (word_o),
    .locked_o (prbs_locked),
    .errors_o (prbs_errors),
    .bits_o   (prbs_bits),
    .slips_o  (prbs_slips)
  );

endmodule
