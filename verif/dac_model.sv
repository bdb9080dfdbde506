// ==============================================================================
// dac_model.sv  behavioural top-plate sampling differential DAC
// ==============================================================================
// The top plates hold their charge from the fall of SAMPLE, so the voltage
// is the held input less the DAC's move since then. A DAC bit b set by
// LOWP lowers the voltage by 2^b LSB and one set by LOWN raises it by as
// much. While CAL is high the inputs are shorted.

module dac_model
  import analog_pkg::*;
(
  input  logic       SAMPLE,
  input  logic       CAL,
  input  logic [8:0] LOWP,
  input  logic [8:0] LOWN,
  input  longint     vin,
  output longint     top,
  output logic       clash
);

  longint held = 0;

  function automatic longint moved(logic [8:0] lowp, logic [8:0] lown);
    longint sum = 0;
    for (int b = 0; b < 9; b++)
      sum += (longint'(lowp[b]) - longint'(lown[b])) <<< (b + QUANTA_BITS);
    return sum;
  endfunction

  always @(negedge SAMPLE) held = vin + moved(LOWP, LOWN);

  always_comb
    if (CAL)         top = 0;
    else if (SAMPLE) top = vin;
    else             top = held - moved(LOWP, LOWN);

  assign clash = |(LOWP & LOWN);

endmodule
