// =============================================================================
// prbs7_check.sv  Self-synchronizing PRBS7 checker with counters
// =============================================================================
module prbs7_check #(
  parameter int LockWords = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        valid,
  input  logic [31:0] word,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] symbols
);

  logic [6:0]  history;
  logic [6:0]  next_history;
  logic [5:0]  mismatches;
  logic [4:0]  clean_words;
  logic        received;

  // predict each bit from the received ones
  always_comb begin
    next_history = history;
    mismatches   = '0;
    for (int j = 0; j < 32; j++) begin
      received = word[j ^ 1];
      if (received != (next_history[6] ^ next_history[5])) mismatches = mismatches + 1'b1;
      next_history = {next_history[5:0], received};
    end
  end

  // An all-zero stream also satisfies the recursion, so only words that carry
  // a one move the checker towards lock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      clean_words <= '0;
      locked      <= 1'b0;
      errors      <= '0;
      symbols     <= '0;
    end else if (clear) begin
      clean_words <= '0;
      locked      <= 1'b0;
      errors      <= '0;
      symbols     <= '0;
    end else if (valid) begin
      history <= next_history;
      if (!locked) begin
        if (mismatches != 0) clean_words <= '0;
        else if (word != '0) clean_words <= clean_words + 1'b1;
        if (clean_words == 5'(LockWords - 1) && mismatches == 0 && word != '0) locked <= 1'b1;
      end else begin
        if (errors <= 32'hFFFF_FFFF - 32'(mismatches)) errors <= errors + 32'(mismatches);
        if (symbols < 32'hFFFF_FFF0) symbols <= symbols + 32'd16;
      end
    end
  end

endmodule
