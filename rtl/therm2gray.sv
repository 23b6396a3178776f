// =============================================================================
// therm2gray.sv  Thermometer decisions to Gray-coded PAM4 word
// =============================================================================
module therm2gray (
  input  logic [47:0] pair,
  output logic [31:0] gray
);

  // Bit 4 * (3 * phase + kind) + slot of each 24-bit word, kind 0 LO, 1 MID,
  // 2 HI. Symbols run slot by slot, the 180 degree decision first, because
  // it reaches its demux with the 0 degree decision of the next CKB0 rise.
  for (genvar half = 0; half < 2; half++) begin : g_half
    for (genvar slot = 0; slot < 4; slot++) begin : g_slot
      for (genvar phase = 0; phase < 2; phase++) begin : g_phase
        localparam int Symbol = 8 * half + 2 * slot + 1 - phase;
        localparam int Base   = 24 * half + 12 * phase + slot;

        assign gray[2 * Symbol + 1] = pair[Base + 4];
        assign gray[2 * Symbol]     = pair[Base] ^ pair[Base + 8];
      end
    end
  end

endmodule
