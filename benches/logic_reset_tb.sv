// ============================================================================
// logic_reset_tb.sv   Unknown havcap_logic outputs over reset
// ============================================================================
`timescale 1ns / 1ps
module logic_reset_tb;

  localparam real SLOT_NS = 312.5;
  localparam int  SHOWN   = 20;

  logic clk;
  logic rst_n;
  logic hi, lo, fix;
  logic [1:0] fix_range;
  logic rst, exc_a, exc_b, cs, track, cth, cmp, fast, smpr, smps;
  logic [2:0] sel;
  logic [1:0] range;

  havcap_logic dut (.*);

  bit running = 1'b0;

  always begin
    wait (running);
    #(SLOT_NS / 2) clk = 1'b1;
    #(SLOT_NS / 2) clk = 1'b0;
  end

  bit known_inputs;
  int unknown = 0;
  int samples = 0;
  int slots   = 0;

  // ==========================================================================
  // Sampling
  // ==========================================================================
  // Bits from the left: rst, exc_a, exc_b, sel[2:0], cs, track, cth, cmp,
  // fast, smpr, smps, range[1:0]
  task automatic sample(input string where);
    logic [15:0] outputs;
    int count = 0;

    outputs = {rst, exc_a, exc_b, sel, cs, track, cth, cmp, fast, smpr, smps, range};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    samples++;
    unknown += count;
    if (count > 0 && unknown - count < SHOWN)
      $display("unknown at %0.1f ns, %s: %0d bits in %b", $realtime, where, count, outputs);
  endtask

  // Every clock edge, mid-slot and after it
  always @(posedge clk) begin
    slots++;
    #1 sample("after an edge");
  end

  always @(negedge clk)
    if (running) sample("mid-slot");

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  task automatic drive_inputs(input bit known);
    if (known) begin
      hi        = 1'b0;
      lo        = 1'b1;
      fix       = 1'b0;
      fix_range = 2'd0;
    end else begin
      hi        = 1'bx;
      lo        = 1'bx;
      fix       = 1'bx;
      fix_range = 2'bxx;
    end
  endtask

  task automatic wait_slots(input int count);
    repeat (count) @(posedge clk);
    #20;
  endtask

  // After release fix is a known strap, while hi and lo stay as they are
  // until the comparators first decide in slot 27 of conversion 0. The task
  // returns 20 ns into slot 27 of conversion 3.
  task automatic release_and_convert();
    #150 rst_n = 1'b1;
    fix       = 1'b0;
    fix_range = 2'd0;
    wait_slots(1 + 28);
    hi = 1'b1;
    lo = 1'b1;
    wait_slots(3 * 32);
  endtask

  string inputs_given;
  int    reset_slots [4] = '{0, 4, 12, 28};

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_given)) inputs_given = "";
    if (inputs_given != "known" && inputs_given != "unknown") begin
      $display("logic_reset_tb: +inputs=known or +inputs=unknown is required");
      $fatal(1);
    end
    known_inputs = (inputs_given == "known");

    // Power-up, no clock edge yet
    // With unknown inputs the clock and rst_n start unknown too.
    drive_inputs(known_inputs);
    if (known_inputs) begin
      clk   = 1'b0;
      rst_n = 1'b1;
    end
    #2 rst_n = 1'b0;
    #1 sample("reset asserted, no clock edge");
    #100 sample("reset held, no clock edge");
    clk = 1'b0;
    #100 sample("clock low, no clock edge");

    // Clocked reset
    running = 1'b1;
    wait_slots(8);
    release_and_convert();

    // Resets in mid-conversion
    foreach (reset_slots[i]) begin
      wait_slots((reset_slots[i] + 5) % 32);
      rst_n = 1'b0;
      drive_inputs(known_inputs);
      #1 sample("reset asserted");
      wait_slots(3);
      release_and_convert();
    end

    running = 1'b0;
    $display("logic_reset_tb complete: inputs %s, %0d slots, %0d samples, %0d unknown bits",
             inputs_given, slots, samples, unknown);
    $finish;
  end

endmodule
