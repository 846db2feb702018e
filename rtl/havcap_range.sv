// ============================================================================
// havcap_range.sv   Two-comparator autorange state machine
// ============================================================================
module havcap_range (
  input  logic clk,
  input  logic rst_n,
  input  logic [4:0] slot,
  input  logic ready,
  input  logic hi,
  input  logic lo,
  input  logic fix,
  input  logic [1:0] fix_range,
  output logic [1:0] range,
  output logic [2:0] sel
);

  localparam logic [1:0] RANGE_025 = 2'd0;
  localparam logic [1:0] RANGE_1   = 2'd1;
  localparam logic [1:0] RANGE_4   = 2'd2;

  logic [1:0] hi_sync;
  logic [1:0] lo_sync;
  logic [1:0] range_next;
  logic [1:0] range_fixed;
  logic       decided;

  // Comparator synchronisers
  // The latches change only in slot 27, so the second stage is stable by slot 29.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_sync <= 2'b00;
      lo_sync <= 2'b00;
    end else begin
      hi_sync <= {hi_sync[0], hi};
      lo_sync <= {lo_sync[0], lo};
    end
  end

  // Range rule
  // hi: reading above 90% of full scale; lo: reading above 15% of full scale.
  assign range_fixed = (fix_range == 2'd3) ? RANGE_4 : fix_range;

  always_comb begin
    range_next = range;
    if (fix) begin
      range_next = range_fixed;
    end else if (hi_sync[1]) begin
      // Never down above 90%, even with lo low from a failed comparator.
      if (range != RANGE_4) range_next = range + 2'd1;
    end else if (!lo_sync[1] && range != RANGE_025) begin
      range_next = range - 2'd1;
    end
  end

  // First decision after reset
  // The synchronisers hold no comparison until slot 28 of the first
  // conversion, so the range rule waits for it and conversion 0 runs on 4 pF.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decided <= 1'b0;
    end else if (ready && slot == 5'd28) begin
      decided <= 1'b1;
    end
  end

  // Range register
  // Changes on the edge into slot 0, while the reset switch is closed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range <= RANGE_4;
    end else if (ready && slot == 5'd31 && (fix || decided)) begin
      range <= range_next;
    end
  end

  assign sel = (range == RANGE_025) ? 3'b001 :
               (range == RANGE_1)   ? 3'b010 : 3'b100;

endmodule
