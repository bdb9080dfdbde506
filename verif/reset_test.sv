// ==============================================================================
// reset_test.sv  unknown sequencer outputs after reset, in Icarus
// ==============================================================================

`timescale 1ns / 1ps

module reset_test;

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------
  localparam realtime PERIOD      = 62.5;
  localparam int      OUTPUT_BITS = 42;
  localparam int      RUN_CYCLES  = 61 + 4 * 16;

  // ---------------------------------------------------------------------------
  // Sequencers
  // ---------------------------------------------------------------------------
  // One powers up with every input unknown, the other with its inputs driven
  // and its clock running.

  logic clk_cold, rst_n_cold, dec_cold;
  logic clk_warm   = 1'b0;
  logic rst_n_warm = 1'b1;
  logic dec_warm   = 1'b0;

  wire [OUTPUT_BITS-1:0] out_cold, out_warm;

  sar_sequencer cold (
    .CLK            (clk_cold),
    .RST_N          (rst_n_cold),
    .DEC            (dec_cold),
    .SAMPLE         (out_cold[41]),
    .CAL            (out_cold[40]),
    .STROBE         (out_cold[39]),
    .LOWP           (out_cold[38:30]),
    .LOWN           (out_cold[29:21]),
    .TRIM           (out_cold[20:13]),
    .DOUT           (out_cold[12:3]),
    .DOUT_VALID     (out_cold[2]),
    .CAL_DONE       (out_cold[1]),
    .TRIM_SATURATED (out_cold[0])
  );

  sar_sequencer warm (
    .CLK            (clk_warm),
    .RST_N          (rst_n_warm),
    .DEC            (dec_warm),
    .SAMPLE         (out_warm[41]),
    .CAL            (out_warm[40]),
    .STROBE         (out_warm[39]),
    .LOWP           (out_warm[38:30]),
    .LOWN           (out_warm[29:21]),
    .TRIM           (out_warm[20:13]),
    .DOUT           (out_warm[12:3]),
    .DOUT_VALID     (out_warm[2]),
    .CAL_DONE       (out_warm[1]),
    .TRIM_SATURATED (out_warm[0])
  );

  always #(PERIOD / 2) clk_warm = !clk_warm;

  // ---------------------------------------------------------------------------
  // Inspection
  // ---------------------------------------------------------------------------
  logic [OUTPUT_BITS-1:0] unknown_cold = '0;
  logic [OUTPUT_BITS-1:0] unknown_warm = '0;
  int                     checks       = 0;

  function automatic string bit_name(int index);
    if (index == 41) return "SAMPLE";
    if (index == 40) return "CAL";
    if (index == 39) return "STROBE";
    if (index >= 30) return $sformatf("LOWP[%0d]", index - 30);
    if (index >= 21) return $sformatf("LOWN[%0d]", index - 21);
    if (index >= 13) return $sformatf("TRIM[%0d]", index - 13);
    if (index >= 3)  return $sformatf("DOUT[%0d]", index - 3);
    if (index == 2)  return "DOUT_VALID";
    if (index == 1)  return "CAL_DONE";
    return "TRIM_SATURATED";
  endfunction

  task automatic inspect();
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if ($isunknown(out_cold[index])) unknown_cold[index] = 1'b1;
      if ($isunknown(out_warm[index])) unknown_warm[index] = 1'b1;
    end
  endtask

  // every quarter period away from the clock edges
  task automatic inspect_for(int cycles);
    repeat (2 * cycles) begin
      #(PERIOD / 2);
      inspect();
    end
  endtask

  // ---------------------------------------------------------------------------
  // Decisions after release
  // ---------------------------------------------------------------------------
  // DEC moves a quarter period after each rising edge, with a fixed seed.

  int unsigned decisions = 32'h2545f491;
  bit          released  = 1'b0;

  always @(posedge clk_warm)
    if (released) begin
      #(PERIOD / 4);
      decisions ^= decisions << 13;
      decisions ^= decisions >> 17;
      decisions ^= decisions << 5;
      dec_cold  = decisions[0];
      dec_warm  = decisions[1];
    end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  // The cold clock starts only after RST_N is asserted, so the first checks
  // see reset with CLK and DEC still unknown. It then runs in phase with the
  // warm one, and every check falls a quarter period from both clocks' edges.

  initial begin
    #(2 * PERIOD + PERIOD / 4);
    rst_n_cold = 1'b0;
    rst_n_warm = 1'b0;
    inspect_for(2);

    clk_cold = 1'b0;
    fork
      begin
        #(PERIOD / 4);
        forever begin
          clk_cold = !clk_cold;
          #(PERIOD / 2);
        end
      end
    join_none
    inspect_for(4);

    rst_n_cold = 1'b1;
    rst_n_warm = 1'b1;
    released   = 1'b1;
    inspect_for(RUN_CYCLES);

    for (int index = OUTPUT_BITS - 1; index >= 0; index--) begin
      if (unknown_cold[index]) $display("unknown after reset, inputs unknown at power-up: %s", bit_name(index));
      if (unknown_warm[index]) $display("unknown after reset, inputs driven at power-up: %s", bit_name(index));
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown_cold) + $countones(unknown_warm));
    $finish;
  end

endmodule
