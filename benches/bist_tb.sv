// ---------------------------------------------------------------------------
// bist_tb.sv    self-checking bench of the sequencer on the model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_tb;

  localparam realtime PERIOD    = 5.0;
  localparam realtime SETUP     = 1.0;
  localparam realtime SETTLE    = 0.1;
  localparam int      STEPS     = 68;
  localparam int      PAIR      = 36;
  localparam int      LATENCY   = 1;      // MATCH is compared one falling edge after its capture
  localparam int      LIMIT     = 200;
  localparam int      TRAILER   = 4;
  localparam int      REPORTS   = 20;

  logic        clk     = 1'b0;
  logic        rst_n   = 1'b0;
  logic        test_en = 1'b0;
  logic [15:0] match;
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

  abecam_model macro (
    .CLK   (clk),
    .KEY   (key),
    .WE    (we),
    .ADDR  (addr),
    .DIN   (din),
    .MATCH (match)
  );

  always #(PERIOD / 2) clk = ~clk;

  // -------------------------------------------------------------------------
  // Failure count
  // -------------------------------------------------------------------------

  int failures = 0;

  task automatic failure(input string text);
    failures++;
    if (failures <= REPORTS)
      $display("error: %0.2f ns: %s", $realtime, text);
  endtask

  // -------------------------------------------------------------------------
  // Expected sequence
  // -------------------------------------------------------------------------
  // Even words hold AAAA in the checkerboard. Each phase searches its two
  // distinct entries, the even words' first.

  function automatic logic [15:0] board(input int word, input logic inverse);
    return ((word % 2 == 1) ^ inverse) ? 16'h5555 : 16'haaaa;
  endfunction

  task automatic step_of(input int number, output logic write, output logic [3:0] word,
                         output logic [15:0] data);
    write = 1'b0;
    word  = 4'd0;
    if (number < 16) begin
      write = 1'b1;
      word  = 4'(number);
      data  = board(number, 1'b0);
    end else if (number < 18) begin
      data  = board(number - 16, 1'b0);
    end else if (number < 34) begin
      write = 1'b1;
      word  = 4'(number - 18);
      data  = board(number - 18, 1'b1);
    end else if (number < 36) begin
      data  = board(number - 34, 1'b1);
    end else if (number < 52) begin
      write = 1'b1;
      word  = 4'(number - 36);
      data  = 16'h0001 << (number - 36);
    end else begin
      data  = 16'h0001 << (number - 52);
    end
  endtask

  function automatic int lowest(input logic [15:0] bits);
    for (int i = 0; i < 16; i++)
      if (bits[i]) return i;
    return -1;
  endfunction

  // -------------------------------------------------------------------------
  // Planted array fault
  // -------------------------------------------------------------------------
  // The MATCH bits that the patched model holds at 0, from +stuck_words=HEX.
  // With none, the model is clean and the sequence must pass.

  logic [15:0] stuck = 16'h0000;
  logic        clean;

  initial begin
    if (!$value$plusargs("stuck_words=%h", stuck))
      stuck = 16'h0000;
    clean = (stuck == 16'h0000);
  end

  // -------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------

  int cycle = 0;
  int ended = 0;

  initial begin
    #(2.2 * PERIOD) rst_n = 1'b1;
    #(2.0 * PERIOD) test_en = 1'b1;
  end

  always @(negedge clk) begin
    if (test_en)
      cycle++;
    if (pass === 1'b1 || fail === 1'b1)
      ended++;
  end

  // -------------------------------------------------------------------------
  // Input timing
  // -------------------------------------------------------------------------
  // Every change of KEY, DIN, WE or ADDR after reset must come at a CLK
  // falling edge, and none may come within the setup time of a rising edge.

  realtime last_fall   = -1.0;
  realtime last_change = -1.0;

  always @(negedge clk)
    last_fall = $realtime;

  always @(key or din or we or addr)
    if (rst_n) begin
      last_change = $realtime;
      if ($realtime != last_fall)
        failure("macro inputs changed away from a CLK falling edge");
    end

  always @(posedge clk)
    if (rst_n && last_change >= 0.0 && $realtime - last_change < SETUP)
      failure("macro inputs changed within the setup time");

  // -------------------------------------------------------------------------
  // Operations on the macro
  // -------------------------------------------------------------------------
  // The operation at the rising edge of cycle n is step n-1 of the sequence,
  // and the sequencer takes its check at the falling edge ending cycle n.

  logic [15:0] entry [16];
  logic [15:0] reference;
  logic        searched;
  int          pair_searches = 0;
  int          pair_last     = -1;
  int          first_miss    = -1;
  int          miss_index    = -1;

  always @(posedge clk) begin : operation
    logic        write;
    logic [3:0]  word;
    logic [15:0] data;
    int          number;

    searched = 1'b0;
    number   = cycle - 1;
    if (cycle >= 1) begin
      if (number < STEPS && fail !== 1'b1) begin
        step_of(number, write, word, data);
        if (we !== write)
          failure($sformatf("step %0d: WE %b, expected %b", number, we, write));
        else if (write && (addr !== word || din !== data))
          failure($sformatf("step %0d: write of %h to word %0d, expected %h to %0d",
                            number, din, addr, data, word));
        else if (!write && key !== data)
          failure($sformatf("step %0d: search for %h, expected %h", number, key, data));
      end else if (we !== 1'b0) begin
        failure($sformatf("cycle %0d: WE %b after the sequence ended", cycle, we));
      end

      if (we === 1'b1) begin
        entry[addr] = din;
      end else if (number < STEPS && fail !== 1'b1) begin
        searched = 1'b1;
        for (int w = 0; w < 16; w++)
          reference[w] = (entry[w] === key);
        if (number < PAIR && ++pair_searches == 4)
          pair_last = cycle;
        if (first_miss < 0 && (reference & stuck) != 16'h0000) begin
          first_miss = cycle;
          miss_index = lowest(reference & stuck);
        end
      end
    end
  end

  // -------------------------------------------------------------------------
  // Checks and flags, just after each falling edge
  // -------------------------------------------------------------------------

  int pass_cycle    = -1;
  int fail_cycle    = -1;
  int cb_done_cycle = -1;

  always @(negedge clk) begin
    #(SETTLE);
    if (cycle >= 2) begin
      if (searched && clean && match !== reference)
        failure($sformatf("cycle %0d: model MATCH %h, expected %h", cycle - 1, match, reference));
      if (pass === 1'b1 && pass_cycle < 0)
        pass_cycle = cycle - 1;
      if (fail === 1'b1 && fail_cycle < 0)
        fail_cycle = cycle - 1;
      if (cb_done === 1'b1 && cb_done_cycle < 0)
        cb_done_cycle = cycle - 1;
    end
  end

  // -------------------------------------------------------------------------
  // End of run
  // -------------------------------------------------------------------------

  initial begin
    wait (cycle >= LIMIT || ended >= TRAILER);
    #(SETTLE);

    if (clean) begin
      if (pass !== 1'b1)    failure($sformatf("PASS %b at the end", pass));
      if (fail !== 1'b0)    failure($sformatf("FAIL %b at the end", fail));
      if (cb_done !== 1'b1) failure($sformatf("CB_DONE %b at the end", cb_done));
      if (pass_cycle != STEPS + LATENCY)
        failure($sformatf("PASS rose in cycle %0d, expected %0d", pass_cycle, STEPS + LATENCY));
      if (cb_done_cycle != pair_last + LATENCY || pair_last != PAIR)
        failure($sformatf("CB_DONE rose in cycle %0d, the pair's last check in %0d",
                          cb_done_cycle, pair_last));
    end else begin
      if (pass !== 1'b0)    failure($sformatf("PASS %b with a faulty array", pass));
      if (fail !== 1'b1)    failure($sformatf("FAIL %b with a faulty array", fail));
      if (cb_done !== 1'b0) failure($sformatf("CB_DONE %b with a faulty array", cb_done));
      if (miss_index < 0)
        failure("no search met the stuck MATCH bits");
      else if (fail_idx !== 4'(miss_index))
        failure($sformatf("FAIL_IDX %0d, expected %0d", fail_idx, miss_index));
      if (fail_cycle != first_miss + LATENCY)
        failure($sformatf("FAIL rose in cycle %0d, the first wrong search in %0d",
                          fail_cycle, first_miss));
    end

    if (pass_cycle >= 0)    $display("sequence_cycles = %0d", pass_cycle);
    if (cb_done_cycle >= 0) $display("cb_done_cycle = %0d", cb_done_cycle);
    if (fail_cycle >= 0)    $display("fail_idx = %0d", fail_idx);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
