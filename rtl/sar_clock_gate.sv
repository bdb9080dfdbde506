// ==============================================================================
// sar_clock_gate.sv  clock gate of the comparator strobe
// ==============================================================================

module sar_clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GATED
);

  // Synthesis takes the kit's latch-based gate, so the flow sees a clock gate
  // with its own enable check rather than an AND on the clock. Simulation keeps
  // the plain AND, which is the same function while ENABLE changes only with
  // CLK low.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
    .CLK  (CLK),
    .GATE (ENABLE),
    .GCLK (GATED)
  );
`else
  assign GATED = CLK & ENABLE;
`endif

endmodule
