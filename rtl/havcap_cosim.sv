// ============================================================================
// havcap_cosim.sv   havcap_logic with one input and one output vector
// ============================================================================
// vlnggen may reorder separate ports, so d_cosim sees exactly one vector each way.
module havcap_cosim (
  input  logic [6:0]  din,
  output logic [14:0] dout
);

  havcap_logic logic_top (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .hi        (din[2]),
    .lo        (din[3]),
    .fix       (din[4]),
    .fix_range (din[6:5]),
    .rst       (dout[0]),
    .exc_a     (dout[1]),
    .exc_b     (dout[2]),
    .sel       (dout[5:3]),
    .cs        (dout[6]),
    .cth       (dout[7]),
    .cmp       (dout[8]),
    .fast      (dout[9]),
    .smpr      (dout[10]),
    .smps      (dout[11]),
    .range     (dout[13:12]),
    .track     (dout[14])
  );

endmodule
