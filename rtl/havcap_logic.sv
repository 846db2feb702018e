// ============================================================================
// havcap_logic.sv   Havcap range logic top level
// ============================================================================
module havcap_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic hi,
  input  logic lo,
  input  logic fix,
  input  logic [1:0] fix_range,
  output logic rst,
  output logic exc_a,
  output logic exc_b,
  output logic [2:0] sel,
  output logic cs,
  output logic track,
  output logic cth,
  output logic cmp,
  output logic fast,
  output logic smpr,
  output logic smps,
  output logic [1:0] range
);

  logic [4:0] slot;
  logic ready;

  havcap_seq sequencer (
    .clk   (clk),
    .rst_n (rst_n),
    .slot  (slot),
    .ready (ready),
    .rst   (rst),
    .exc_a (exc_a),
    .exc_b (exc_b),
    .cs    (cs),
    .track (track),
    .cth   (cth),
    .cmp   (cmp),
    .fast  (fast),
    .smpr  (smpr),
    .smps  (smps)
  );

  havcap_range ranger (
    .clk       (clk),
    .rst_n     (rst_n),
    .slot      (slot),
    .ready     (ready),
    .hi        (hi),
    .lo        (lo),
    .fix       (fix),
    .fix_range (fix_range),
    .range     (range),
    .sel       (sel)
  );

endmodule
