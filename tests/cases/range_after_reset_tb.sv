// ============================================================================
// range_after_reset_tb.sv   Range of the first conversions after reset
// ============================================================================
`timescale 1ns / 1ps
module range_after_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hi = 1'b0;
  logic lo = 1'b0;
  logic fix;
  logic [1:0] fix_range;
  logic rst, exc_a, exc_b, cs, track, cth, cmp, fast, smpr, smps;
  logic [2:0] sel;
  logic [1:0] range;

  havcap_logic dut (.*);

  always #156.25 clk = ~clk;

  // Range at each smpr, once a conversion
  integer conversion;
  always @(posedge smpr) begin
    $display("conversion %0d range %b sel %b", conversion, range, sel);
    conversion = conversion + 1;
  end

  initial begin
    if (!$value$plusargs("fix=%d", fix)) fix = 1'b0;
    if (!$value$plusargs("fix_range=%d", fix_range)) fix_range = 2'd0;
    conversion = 0;
    #1000 rst_n = 1'b1;
    #(4 * 32 * 312.5) $finish;
  end

endmodule
