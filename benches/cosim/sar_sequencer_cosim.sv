// ==============================================================================
// sar_sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
// ==============================================================================
// vlnggen lists the ports of the top module in the order of the model header,
// which sorts them by width, and d_cosim takes the bits of each vector from the
// most significant one down. The outputs are split into two vectors of equal
// width because the d_cosim shim reads a bit with a 32-bit shift, which garbles
// bits 31 and up. Both halves keep their declaration order, so the deck sees
// out_upper then out_lower, and the build checks that order.

module sar_sequencer_cosim (
  input  logic [2:0]  in,          // CLK RST_N DEC
  output logic [20:0] out_upper,   // SAMPLE CAL STROBE LOWP[8:0] LOWN[8:0]
  output logic [20:0] out_lower    // TRIM[7:0] DOUT[9:0] DOUT_VALID CAL_DONE TRIM_SATURATED
);

  sar_sequencer sequencer (
    .CLK            (in[2]),
    .RST_N          (in[1]),
    .DEC            (in[0]),
    .SAMPLE         (out_upper[20]),
    .CAL            (out_upper[19]),
    .STROBE         (out_upper[18]),
    .LOWP           (out_upper[17:9]),
    .LOWN           (out_upper[8:0]),
    .TRIM           (out_lower[20:13]),
    .DOUT           (out_lower[12:3]),
    .DOUT_VALID     (out_lower[2]),
    .CAL_DONE       (out_lower[1]),
    .TRIM_SATURATED (out_lower[0])
  );

endmodule
