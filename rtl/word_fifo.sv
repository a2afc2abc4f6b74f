// =============================================================================
// word_fifo.sv    Gray-pointer word FIFO from bclk to clk_ref
// =============================================================================

module word_fifo #(
  parameter int unsigned DEPTH_LOG2 = 3
) (
  input  logic        wclk_i,
  input  logic        write_i,
  input  logic [15:0] wdata_i,
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] rdata_o,
  output logic        valid_o,
  output logic        overflow_o
);

  localparam int unsigned Depth = 1 << DEPTH_LOG2;
  localparam int unsigned Width = DEPTH_LOG2 + 1;

  logic [15:0]      storage [Depth];
  logic [Width-1:0] wbin_q, wgray_q, rbin_q, rgray_q;
  logic [Width-1:0] wgray_sync, rgray_sync;
  logic [Width-1:0] wbin_next, rbin_next;
  logic             full, empty;
  logic             overflow_q, overflow_ref;
  logic [15:0]      rdata_q;
  logic             valid_q;

  function automatic logic [Width-1:0] to_gray(logic [Width-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Write side on bclk
  // ---------------------------------------------------------------------------
  // bclk may stop for any time (hold) or run at half rate, so the write side
  // keeps no timer and resets asynchronously with rst_ni while bclk is stopped.

  sync2 #(.WIDTH(Width)) u_rgray_sync (
    .clk_i  (wclk_i),
    .rst_ni,
    .d_i    (rgray_q),
    .q_o    (rgray_sync)
  );

  assign full      = (wgray_q == {~rgray_sync[Width-1:Width-2], rgray_sync[Width-3:0]});
  assign wbin_next = wbin_q + 1'b1;

  always_ff @(posedge wclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wbin_q     <= '0;
      wgray_q    <= '0;
      overflow_q <= 1'b0;
    end else if (write_i) begin
      if (full) begin
        overflow_q <= 1'b1;
      end else begin
        wbin_q  <= wbin_next;
        wgray_q <= to_gray(wbin_next);
      end
    end
  end

  always_ff @(posedge wclk_i) begin
    if (write_i && !full) storage[wbin_q[DEPTH_LOG2-1:0]] <= wdata_i;
  end

  // ---------------------------------------------------------------------------
  // Read side on clk_ref
  // ---------------------------------------------------------------------------

  sync2 #(.WIDTH(Width)) u_wgray_sync (
    .clk_i,
    .rst_ni,
    .d_i    (wgray_q),
    .q_o    (wgray_sync)
  );

  sync2 u_overflow_sync (
    .clk_i,
    .rst_ni,
    .d_i    (overflow_q),
    .q_o    (overflow_ref)
  );

  assign empty     = (rgray_q == wgray_sync);
  assign rbin_next = rbin_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rbin_q  <= '0;
      rgray_q <= '0;
      rdata_q <= '0;
      valid_q <= 1'b0;
    end else begin
      valid_q <= !empty;
      if (!empty) begin
        rdata_q <= storage[rbin_q[DEPTH_LOG2-1:0]];
        rbin_q  <= rbin_next;
        rgray_q <= to_gray(rbin_next);
      end
    end
  end

  assign rdata_o    = rdata_q;
  assign valid_o    = valid_q;
  assign overflow_o = overflow_ref;

endmodule
