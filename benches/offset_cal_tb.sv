// ==============================================================================
// offset_cal_tb.sv    offset_cal against one comparator trim table
// ==============================================================================

`timescale 1ns / 1ps

module offset_cal_tb;

  localparam int unsigned CODES  = 64;
  localparam int unsigned CYCLES = 4000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp_meta = 1'b0;
  logic       cmp_sync = 1'b0;
  logic       cal;
  logic [5:0] trim;
  logic       done;
  logic       fail;

  logic       trim_high [CODES];
  string      table_path;
  int         cycle;

  offset_cal dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .start_i (start),
    .cmp_i   (cmp_sync),
    .cal_o   (cal),
    .trim_o  (trim),
    .done_o  (done),
    .fail_o  (fail)
  );

  // ----------------------------------------------------------------------------
  // Reference clock, 500 MHz
  // ----------------------------------------------------------------------------

  always #1 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Comparator and synchroniser
  // ----------------------------------------------------------------------------
  // With cal clear the pad is the idle line, held low, so the comparator
  // output is low. An unknown code reads as unknown and shows up in the result.

  always_ff @(posedge clk) begin
    cmp_meta <= cal ? trim_high[trim] : 1'b0;
    cmp_sync <= cmp_meta;
  end

  // ----------------------------------------------------------------------------
  // Table
  // ----------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("table=%s", table_path)) begin
      $display("offset_cal_tb: no +table= given");
      $fatal(1);
    end
    foreach (trim_high[code]) trim_high[code] = 1'bx;
    $readmemb(table_path, trim_high);
    foreach (trim_high[code])
      if (trim_high[code] !== 1'b0 && trim_high[code] !== 1'b1) begin
        $display("offset_cal_tb: %s has no level for code %0d", table_path, code);
        $fatal(1);
      end
  end

  // ----------------------------------------------------------------------------
  // Reset, start and result
  // ----------------------------------------------------------------------------

  initial begin
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      if (done === 1'b1 || fail === 1'b1) break;
    end
    if (cycle == CYCLES) begin
      $display("offset_cal_tb: no done or fail after %0d cycles", CYCLES);
      $fatal(1);
    end

    $display("offset_cal code = %0d fail = %0d cycles = %0d", trim, fail, cycle + 1);
    $finish;
  end

endmodule
