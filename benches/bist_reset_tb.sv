// ---------------------------------------------------------------------------
// bist_reset_tb.sv    unknown sequencer outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_reset_tb;

  localparam realtime PERIOD = 5.0;

  logic        clk     = 1'b0;
  logic        rst_n   = 1'bx;
  logic        test_en = 1'bx;
  logic [15:0] match   = 'x;
  logic [15:0] key;
  logic [15:0] din;
  logic        we;
  logic [3:0]  addr;
  logic        pass;
  logic        fail;
  logic [3:0]  fail_idx;
  logic        cb_done;

  abecam_bist sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .test_en  (test_en),
    .match    (match),
    .key      (key),
    .din      (din),
    .we       (we),
    .addr     (addr),
    .pass     (pass),
    .fail     (fail),
    .fail_idx (fail_idx),
    .cb_done  (cb_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // -------------------------------------------------------------------------
  // Unknown output bits
  // -------------------------------------------------------------------------

  int unknowns = 0;

  task automatic count(input string moment);
    logic [43:0] outputs;
    int          found;

    outputs = {key, din, we, addr, pass, fail, fail_idx, cb_done};
    found   = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        found++;
    if (found > 0)
      $display("%0d unknown output bits %s", found, moment);
    unknowns += found;
  endtask

  task automatic after_fall;
    @(negedge clk);
    #(0.1);
  endtask

  // -------------------------------------------------------------------------
  // Resets
  // -------------------------------------------------------------------------
  // The first reset comes with TEST_EN and MATCH unknown, the second in the
  // middle of a sequence with both driven. The first count of each reset is
  // taken before CLK falls, so a reset that waits for the clock is caught.

  initial begin
    #(0.1 * PERIOD) rst_n = 1'b0;
    #(0.1);
    count("in the first reset, before CLK falls");
    #(3.2 * PERIOD);
    count("in the first reset");
    test_en = 1'b0;
    rst_n   = 1'b1;
    #(0.1);
    count("after the first reset");
    after_fall;
    count("after the first falling edge");
    test_en = 1'b1;
    after_fall;
    count("after the first falling edge with TEST_EN");

    match = 16'hffff;
    repeat (20) @(negedge clk);
    #(1.3);
    rst_n = 1'b0;
    #(0.1);
    count("in the second reset");
    #(2.0 * PERIOD);
    rst_n = 1'b1;
    #(0.1);
    count("after the second reset");
    after_fall;
    count("after the falling edge that follows");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
