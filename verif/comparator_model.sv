// ==============================================================================
// comparator_model.sv  behavioural trimmed comparator with marginal votes
// ==============================================================================
// DEC is 1 when the top-plate voltage is at or above the trip, so that an
// input exactly on a code edge takes the upper code. Within two trim steps of
// the trip in calibration, the five votes of a trial are a seeded arrangement
// of 3 or 4 right answers, standing in for the comparator's noise, so that
// majorities of 3 of 5 and 2 of 5 both occur.

module comparator_model
  import analog_pkg::*;
#(
  parameter int unsigned SEED = 32'h1f2e3d4c
) (
  input  logic       STROBE,
  input  logic       CAL,
  input  logic       RST_N,
  input  logic [7:0] TRIM,
  input  longint     top,
  input  longint     offset,
  output logic       DEC
);

  localparam int VOTES = 5;

  int unsigned state = SEED;
  logic [7:0]  trial_trim;
  logic [4:0]  pattern;
  int          strobes = VOTES;
  int          trials[VOTES + 1];   // calibration trials by their number of ones
  longint      margin;
  int          ones;

  initial begin
    DEC = 1'b0;
    foreach (trials[ones]) trials[ones] = 0;
  end

  // ---------------------------------------------------------------------------
  // Seeded arrangement of the votes
  // ---------------------------------------------------------------------------

  function automatic int unsigned xorshift(int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic logic [4:0] arrange(int ones);
    logic [4:0] votes = 5'((1 << ones) - 1);
    for (int last = VOTES - 1; last > 0; last--) begin
      int   pick;
      logic swap;
      state        = xorshift(state);
      pick         = int'(state % (last + 1));
      swap         = votes[last];
      votes[last]  = votes[pick];
      votes[pick]  = swap;
    end
    return votes;
  endfunction

  function automatic int right_answers(longint margin);
    longint size = margin < 0 ? -margin : margin;
    return size < TRIM_STEP ? 3 : size < 2 * TRIM_STEP ? 4 : VOTES;
  endfunction

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  // A trial starts when TRIM moves or five votes have been given. A reset in
  // mid-trial leaves TRIM at 128, so the count restarts on reset as well.

  always @(negedge RST_N) strobes = VOTES;

  always @(posedge STROBE) begin
    margin = top - trip(offset, int'(TRIM), CAL);
    if (CAL) begin
      if (TRIM != trial_trim || strobes >= VOTES) begin
        ones       = margin >= 0 ? right_answers(margin) : VOTES - right_answers(margin);
        pattern    = arrange(ones);
        trial_trim = TRIM;
        strobes    = 0;
        trials[ones]++;
      end
      DEC <= pattern[strobes];
      strobes++;
    end else begin
      DEC <= margin >= 0;
    end
  end

endmodule
