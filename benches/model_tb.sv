// ---------------------------------------------------------------------------
// model_tb.sv    delay and energy patterns on the macro model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

  parameter real VDD     = 1.2;
  parameter real T_CLK   = 0.30;
  parameter real T_CHAIN = 0.15;
  parameter real T_M1    = 0.08;
  parameter real T_M2    = 0.30;
  parameter real T_RM    = 0.35;
  parameter real T_EVL   = 0.12;
  parameter real T_ML    = 0.08;
  parameter real T_SENSE = 0.15;
  parameter real Q_SL    = 60.0;
  parameter real Q_CLK   = 250.0;
  parameter real Q_WORD  = 2.0;
  parameter real Q_CHAIN = 30.0;
  parameter real Q_ML    = 8.0;
  parameter real Q_LATCH = 3.0;
  parameter real C_M2    = 25.0;

  // written by python/model_bench.py: entries and keys of the energy bench
  `include "model_pattern.svh"

  logic        clk = 1'b0;
  logic [15:0] key = 16'h0000;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'h0000;
  logic [15:0] match;

  abecam_model #(
    .VDD(VDD), .T_CLK(T_CLK), .T_CHAIN(T_CHAIN), .T_M1(T_M1), .T_M2(T_M2),
    .T_RM(T_RM), .T_EVL(T_EVL), .T_ML(T_ML), .T_SENSE(T_SENSE),
    .Q_SL(Q_SL), .Q_CLK(Q_CLK), .Q_WORD(Q_WORD), .Q_CHAIN(Q_CHAIN),
    .Q_ML(Q_ML), .Q_LATCH(Q_LATCH), .C_M2(C_M2)
  ) dut (
    .CLK(clk), .KEY(key), .WE(we), .ADDR(addr), .DIN(din), .MATCH(match)
  );

  // 5 ns cycle, CLK rising 2.5 ns into it
  always #2.5 clk = ~clk;

  // inputs launched 1.25 ns after CLK falls
  task automatic cycle(input logic write, input logic [3:0] address,
                       input logic [15:0] data, input logic [15:0] search);
    @(negedge clk);
    #1.25;
    we   = write;
    addr = address;
    din  = data;
    key  = search;
    @(posedge clk);
  endtask

  realtime rise;
  real     energy_start;
  int      errors = 0;

  initial begin

    // delay pattern: hit A5C3 in word 0, far-end one-bit miss 25C3 in word 1
    cycle(1'b1, 4'd0, 16'ha5c3, 16'h0000);
    cycle(1'b1, 4'd1, 16'h25c3, 16'h0000);
    cycle(1'b0, 4'd0, 16'h0000, 16'h5a3c);
    cycle(1'b0, 4'd0, 16'h0000, 16'ha5c3);
    rise = $realtime;
    wait (match[0] === 1'b1);
    $display("match_seen_ns = %.4f", $realtime - rise);
    @(negedge clk);
    if (match[1] !== 1'b0) errors++;
    $display("match_delay_ns = %.4f", dut.match_delay());
    $display("match_valid_ns = %.4f", dut.match_valid());

    // energy pattern on the preloaded array
    for (int w = 0; w < 16; w++)
      dut.entry[w] = PATTERN_ENTRY[w*16 +: 16];
    energy_start = 0;
    for (int s = 0; s < PATTERN_SEARCHES; s++) begin
      if (s == PATTERN_FROM)
        energy_start = dut.energy_total;
      cycle(1'b0, 4'd0, 16'h0000, PATTERN_KEY[s*16 +: 16]);
      #2.4;
      for (int w = 0; w < 16; w++)
        if (match[w] !== (PATTERN_ENTRY[w*16 +: 16] == PATTERN_KEY[s*16 +: 16])) errors++;
    end
    $display("search_energy_pj = %.5f",
             (dut.energy_total - energy_start) / (PATTERN_SEARCHES - PATTERN_FROM) / 1000.0);

    // one word for random keys against a NOR-type word, by component, fJ
    $display("word_fj = %.4f", dut.word_energy());
    $display("word_sl_fj = %.4f", dut.word_energy_sl());
    $display("word_clk_fj = %.4f", dut.word_energy_clk());
    $display("word_match_fj = %.4f", dut.word_energy_match());
    $display("nor_word_fj = %.4f", dut.nor_word_energy());
    $display("nor_sl_fj = %.4f", dut.nor_energy_sl());
    $display("nor_clk_fj = %.4f", dut.word_energy_clk());
    $display("nor_match_fj = %.4f", dut.nor_energy_match());

    $display("model_errors = %0d", errors);
    if (errors != 0)
      $fatal(1, "model gave %0d wrong MATCH bits", errors);
    $finish;
  end

endmodule
