// =============================================================================
// lane_checker.sv  D[23:0] words through the logic's own decode and checker
// =============================================================================
`timescale 1ns / 1ps
module lane_checker;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        ck250;
  logic [23:0] d;
  logic [23:0] words [0:1023];
  string       path;
  int          count;
  int          index = -1;

  // CLK_REF stays still, so the register side stays in reset and no trial
  // clears the checker. The CK250 side leaves reset through its own synchronizer.
  empyx_logic logic_top (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .bus_addr  (8'd0),
    .bus_write (1'b0),
    .bus_wdata (32'd0),
    .bus_rdata (),
    .ck250     (ck250),
    .d         (d),
    .lane_idle (),
    .lane_short(),
    .lane_cal  (),
    .lane_rstb (),
    .trim      (),
    .code      (),
    .running   (),
    .failed    ()
  );

  // one CK250 period, D captured at its fall
  task automatic period(input logic [23:0] value);
    #1 d = value;
    #1 ck250 = 1'b0;
    #1;
    if (index >= 0 && logic_top.gearbox.pair_valid)
      $display("pair %0d gray %08h mismatches %0d", index, logic_top.gray,
               $countones(logic_top.prbs7_check.mismatch));
    #1 ck250 = 1'b1;
  endtask

  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("error: +words=FILE and +count=N are needed");
      $finish(0);
    end
    if (count < 2 || count > 1024) begin
      $display("error: %0d words, 2 to 1024 are needed", count);
      $finish(0);
    end
    $readmemh(path, words, 0, count - 1);

    // reset, then the words in the order read
    rst_n = 1'b0;
    ck250 = 1'b1;
    d     = '0;
    repeat (4) period('0);
    rst_n = 1'b1;
    repeat (4) period('0);
    for (index = 0; index < count; index++) period(words[index]);
    $display("end %0d", count);
    $finish(0);
  end

endmodule
