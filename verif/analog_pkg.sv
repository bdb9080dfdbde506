// ==============================================================================
// analog_pkg.sv  voltage units of the behavioural analog models
// ==============================================================================
// Voltages are held as integers in quanta of LSB / 65536, so that an input
// placed exactly on a code edge stays exactly on it through every DAC step.

package analog_pkg;

  // ---------------------------------------------------------------------------
  // Units
  // ---------------------------------------------------------------------------
  localparam int     QUANTA_BITS = 16;
  localparam longint LSB         = 64'sd1 <<< QUANTA_BITS;
  localparam real    LSB_VOLTS   = 1.8 / 1024.0;

  // 0.55 mV per trim code, even so that the centring unit is exactly half
  localparam longint TRIM_STEP   = 64'sd20506;
  localparam int     RESET_TRIM  = 128;

  function automatic longint to_quanta(real volts);
    real scaled = volts / LSB_VOLTS * real'(LSB);
    return scaled >= 0.0 ? longint'($rtoi(scaled + 0.5)) : -longint'($rtoi(0.5 - scaled));
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator trip
  // ---------------------------------------------------------------------------
  // The centring unit lowers the trip by half a step while CAL is high, which
  // makes the search stop on the code whose trip is nearest zero.

  function automatic longint trip(longint offset, int code, bit cal);
    return offset + longint'(code) * TRIM_STEP - longint'(RESET_TRIM) * TRIM_STEP - (cal ? TRIM_STEP / 2 : 64'sd0);
  endfunction

  // ---------------------------------------------------------------------------
  // Reference results
  // ---------------------------------------------------------------------------

  // trim code whose trip is nearest zero, the higher one on a tie
  function automatic int nearest_trim(longint offset);
    int     best     = 0;
    longint distance = trip(offset, 0, 1'b0);
    if (distance < 0) distance = -distance;
    for (int code = 1; code < 256; code++) begin
      longint here = trip(offset, code, 1'b0);
      if (here < 0) here = -here;
      if (here <= distance) begin
        best     = code;
        distance = here;
      end
    end
    return best;
  endfunction

  // floor(512 + V / LSB), clipped, of an input taken against the trip
  function automatic int ideal_code(longint held, longint residual);
    longint code = 64'sd512 + ((held - residual) >>> QUANTA_BITS);
    return code < 0 ? 0 : code > 1023 ? 1023 : int'(code);
  endfunction

endpackage
