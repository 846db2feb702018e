// ============================================================================
// havcap_seq.sv   Conversion sequencer, 32 slots a conversion
// ============================================================================
module havcap_seq (
  input  logic clk,
  input  logic rst_n,
  output logic [4:0] slot,
  output logic ready,
  output logic rst,
  output logic exc_a,
  output logic exc_b,
  output logic cs,
  output logic track,
  output logic cth,
  output logic cmp,
  output logic fast,
  output logic smpr,
  output logic smps
);

  logic [4:0] slot_next;

  // Slot counter
  // After release one whole slot passes in the safe state before slot 0, so
  // exc_a never turns on within a slot of an asynchronous reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready <= 1'b0;
      slot  <= 5'd31;
    end else if (!ready) begin
      ready <= 1'b1;
    end else begin
      slot  <= slot_next;
    end
  end

  assign slot_next = slot + 5'd1;

  // Switch and strobe decode
  // Registered, so every control leaves on a clock edge without glitches.
  // cs joins the comparators to vout one slot after the reset switch opens,
  // because their capacitors still hold the last conversion's levels and
  // would pass charge into sum through the closing switch. track opens the
  // vcm hold a slot before the reset switch, while the integrator still
  // follows its + input at unity gain. No control changes on a strobe's
  // falling edge or in the slot after it, because the ADC samples vout after
  // the edge, and the kick of cs or of the preamplifiers (cth) reaches vout
  // within nanoseconds.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst   <= 1'b1;
      exc_a <= 1'b0;
      exc_b <= 1'b0;
      cs    <= 1'b0;
      track <= 1'b1;
      cth   <= 1'b0;
      cmp   <= 1'b0;
      fast  <= 1'b1;
      smpr  <= 1'b0;
      smps  <= 1'b0;
    end else if (!ready) begin
      fast  <= 1'b0;
    end else begin
      rst   <= (slot_next <= 5'd3) || (slot_next >= 5'd29);
      exc_a <= (slot_next <= 5'd11) || (slot_next >= 5'd30);
      exc_b <= (slot_next >= 5'd13) && (slot_next <= 5'd28);
      cs    <= (slot_next >= 5'd5) && (slot_next <= 5'd9);
      track <= (slot_next <= 5'd2) || (slot_next >= 5'd29);
      cth   <= (slot_next == 5'd26) || (slot_next == 5'd27);
      cmp   <= (slot_next == 5'd27) || (slot_next == 5'd28);
      smpr  <= (slot_next == 5'd10);
      smps  <= (slot_next == 5'd24);
      fast  <= 1'b0;
    end
  end

endmodule
