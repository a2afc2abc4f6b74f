// =============================================================================
// rx_regs.sv    register block on a parallel bus
// =============================================================================

module rx_regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Bus
  input  logic        req_i,
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,

  // Status
  input  logic [3:0]  state_i,
  input  logic        ready_i,
  input  logic        cal_fail_i,
  input  logic        trim_fail_i,
  input  logic        timeout_i,
  input  logic        band_i,
  input  logic [1:0]  trained_i,
  input  logic        overflow_i,
  input  logic        prbs_locked_i,
  input  logic [15:0] prbs_errors_i,
  input  logic [31:0] prbs_bits_i,
  input  logic [7:0]  prbs_slips_i,

  // Results of training
  input  logic        trim_we_i,
  input  logic [5:0]  trim_i,
  input  logic        code_we_i,
  input  logic        code_band_i,
  input  logic [10:0] code_a_i,
  input  logic [10:0] code_b_i,

  // Control
  output logic        start_o,
  output logic        hold_o,
  output logic        mode_o,
  output logic        prbs_en_o,
  output logic [5:0]  trim_o,
  output logic [10:0] code_a_o [2],
  output logic [10:0] code_b_o [2]
);

  // ---------------------------------------------------------------------------
  // Map
  // ---------------------------------------------------------------------------

  localparam logic [3:0] AddrControl    = 4'h0;
  localparam logic [3:0] AddrStatus     = 4'h1;
  localparam logic [3:0] AddrTrim       = 4'h2;
  localparam logic [3:0] AddrCodeA0     = 4'h3;
  localparam logic [3:0] AddrCodeB0     = 4'h4;
  localparam logic [3:0] AddrCodeA1     = 4'h5;
  localparam logic [3:0] AddrCodeB1     = 4'h6;
  localparam logic [3:0] AddrErrors     = 4'h7;
  localparam logic [3:0] AddrBitsLow    = 4'h8;
  localparam logic [3:0] AddrBitsHigh   = 4'h9;
  localparam logic [3:0] AddrSlips      = 4'ha;

  localparam logic [10:0] CodeReset = 11'h440;

  logic        start_q, hold_q, mode_q, prbs_en_q;
  logic [5:0]  trim_q;
  logic [10:0] code_a_q [2];
  logic [10:0] code_b_q [2];
  logic [15:0] rdata_q;
  logic        write;
  logic        unused_wdata;

  assign write        = req_i && we_i;
  assign unused_wdata = ^wdata_i[15:11];

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  // Training results land in the same registers as bus writes and win over a
  // bus write in the same cycle.

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q   <= 1'b0;
      hold_q    <= 1'b1;
      mode_q    <= 1'b0;
      prbs_en_q <= 1'b0;
      trim_q    <= 6'd32;
      for (int b = 0; b < 2; b++) begin
        code_a_q[b] <= CodeReset;
        code_b_q[b] <= CodeReset;
      end
    end else begin
      start_q <= 1'b0;
      if (write) begin
        unique case (addr_i)
          AddrControl: begin
            start_q   <= wdata_i[0];
            hold_q    <= wdata_i[1];
            mode_q    <= wdata_i[2];
            prbs_en_q <= wdata_i[3];
          end
          AddrTrim:   trim_q      <= wdata_i[5:0];
          AddrCodeA0: code_a_q[0] <= wdata_i[10:0];
          AddrCodeB0: code_b_q[0] <= wdata_i[10:0];
          AddrCodeA1: code_a_q[1] <= wdata_i[10:0];
          AddrCodeB1: code_b_q[1] <= wdata_i[10:0];
          default: ;
        endcase
      end
      if (trim_we_i) trim_q <= trim_i;
      if (code_we_i) begin
        code_a_q[code_band_i] <= code_a_i;
        code_b_q[code_band_i] <= code_b_i;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else if (req_i && !we_i) begin
      unique case (addr_i)
        AddrControl:  rdata_q <= {12'd0, prbs_en_q, mode_q, hold_q, 1'b0};
        AddrStatus:   rdata_q <= {3'd0, prbs_locked_i, overflow_i, trained_i, band_i, timeout_i,
                                  trim_fail_i, cal_fail_i, ready_i, state_i};
        AddrTrim:     rdata_q <= {10'd0, trim_q};
        AddrCodeA0:   rdata_q <= {5'd0, code_a_q[0]};
        AddrCodeB0:   rdata_q <= {5'd0, code_b_q[0]};
        AddrCodeA1:   rdata_q <= {5'd0, code_a_q[1]};
        AddrCodeB1:   rdata_q <= {5'd0, code_b_q[1]};
        AddrErrors:   rdata_q <= prbs_errors_i;
        AddrBitsLow:  rdata_q <= prbs_bits_i[15:0];
        AddrBitsHigh: rdata_q <= prbs_bits_i[31:16];
        AddrSlips:    rdata_q <= {8'd0, prbs_slips_i};
        default:      rdata_q <= '0;
      endcase
    end
  end

  assign rdata_o   = rdata_q;
  assign start_o   = start_q;
  assign hold_o    = hold_q;
  assign mode_o    = mode_q;
  assign prbs_en_o = prbs_en_q;
  assign trim_o    = trim_q;
  assign code_a_o  = code_a_q;
  assign code_b_o  = code_b_q;

endmodule
