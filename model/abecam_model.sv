// ---------------------------------------------------------------------------
// abecam_model.sv    real-number model of the abecam macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module abecam_model #(
  // supply
  parameter real VDD      = 1.2,     // V

  // stage delays, ns
  parameter real T_CLK    = 0.30,    // CLK pin to PRE
  parameter real T_CHAIN  = 0.15,    // PRE to M1
  parameter real T_M1     = 0.08,    // M1 to M1B
  parameter real T_M2     = 0.30,    // M1B to a one-bit-miss M2
  parameter real T_RM     = 0.35,    // M1B to the replica RM
  parameter real T_EVL    = 0.12,    // RM to EVL
  parameter real T_ML     = 0.08,    // EVL to ML
  parameter real T_SENSE  = 0.15,    // ML to MATCH
  parameter real T_SETUP  = 1.0,     // inputs to CLK rising

  // charges drawn from VDD, fC
  parameter real Q_SL     = 60.0,    // one search-line toggle of a column, 16 words
  parameter real Q_CLK    = 250.0,   // clock buffer, PRE and LCK, each cycle
  parameter real Q_WORD   = 2.0,     // a word whose segment 1 misses, each cycle
  parameter real Q_CHAIN  = 30.0,    // a segment-1 match: chain, M1B, TAIL, replica, EVL
  parameter real Q_ML     = 8.0,     // a hit: ML, HIT and a rising MATCH
  parameter real Q_LATCH  = 3.0,     // a MATCH that was high, falling as the latch opens

  // M2 of one word, fF; it swings the full supply in a segment-2 miss
  parameter real C_M2     = 25.0
) (
  input  logic        CLK,
  input  logic [15:0] KEY,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  output logic [15:0] MATCH
);

  localparam int WORDS  = 16;
  localparam int BITS   = 16;
  localparam int CHAIN  = 4;

  // -------------------------------------------------------------------------
  // Match delay
  // -------------------------------------------------------------------------
  // CLK rising at the pin to the later of the hit ML and the one-bit-miss M2
  // at VDD/2. Both paths share the clock buffer, the chain and the M1
  // inverter, then split at M1B.

  function automatic real match_delay();
    real common, ml_path, m2_path;
    common  = T_CLK + T_CHAIN + T_M1;
    ml_path = common + T_RM + T_EVL + T_ML;
    m2_path = common + T_M2;
    return (ml_path > m2_path) ? ml_path : m2_path;
  endfunction

  function automatic real match_valid();
    return T_CLK + T_CHAIN + T_M1 + T_RM + T_EVL + T_ML + T_SENSE;
  endfunction

  // -------------------------------------------------------------------------
  // Search energy, fJ
  // -------------------------------------------------------------------------
  // E = VDD (Q_SL n_toggle + Q_CLK + 16 Q_WORD + Q_CHAIN n_seg1
  //          + C_M2 VDD n_seg2_miss + Q_ML n_hit + Q_LATCH n_held)
  // n_seg1 counts the words whose segment 1 matches, n_seg2_miss those of
  // them whose segment 2 misses, n_hit those that match whole, and n_held
  // those whose MATCH was high from the search before.

  localparam real Q_M2 = C_M2 * VDD;

  real energy_total;

  function automatic real search_energy(input int toggles, input int segment1_hits,
                                        input int hits, input int held);
    return VDD * (Q_SL * toggles + Q_CLK + WORDS * Q_WORD + Q_CHAIN * segment1_hits
                  + Q_M2 * (segment1_hits - hits) + Q_ML * hits + Q_LATCH * held);
  endfunction

  // Expected energy of one word for random keys, by component, fJ. A
  // segment 1 matches one key in 2^4, and a search line toggles half the time.
  function automatic real word_energy_sl();
    return VDD * (Q_SL / WORDS) * (BITS / 2.0);
  endfunction

  function automatic real word_energy_clk();
    return VDD * Q_CLK / WORDS;
  endfunction

  function automatic real word_energy_match();
    return VDD * (Q_WORD + (Q_CHAIN + Q_M2) / (2.0 ** CHAIN));
  endfunction

  // NOR-type word of the same 16 cells on one match line. Its search lines
  // are reset in every precharge, so every column charges one line in every
  // search, and its match line (16/12 of M2) falls in every missing search.
  function automatic real nor_energy_sl();
    return VDD * (Q_SL / WORDS) * BITS;
  endfunction

  function automatic real nor_energy_match();
    real c_ml;
    c_ml = C_M2 * BITS / (BITS - CHAIN);
    return VDD * Q_WORD + c_ml * VDD * VDD * (1.0 - 2.0 ** (-BITS));
  endfunction

  function automatic real word_energy();
    return word_energy_sl() + word_energy_clk() + word_energy_match();
  endfunction

  function automatic real nor_word_energy();
    return nor_energy_sl() + word_energy_clk() + nor_energy_match();
  endfunction

  // -------------------------------------------------------------------------
  // Array
  // -------------------------------------------------------------------------

  logic [15:0] entry [WORDS];
  logic [15:0] key_last;
  logic [15:0] match_next;
  realtime     input_change;

  initial begin
    MATCH        = 'x;
    key_last     = '0;
    input_change = 0;
    energy_total = 0;
    for (int w = 0; w < WORDS; w++)
      entry[w] = 'x;
  end

  always @(KEY or WE or ADDR or DIN)
    input_change = $realtime;

  always @(posedge CLK) begin : cycle
    logic setup_met;
    int   toggles, segment1_hits, hits, held;

    setup_met = ($realtime - input_change) >= T_SETUP;

    if (WE === 1'b1) begin
      // a write leaves MATCH undefined
      if (setup_met)
        entry[ADDR] = DIN;
      else if (!$isunknown(ADDR))
        entry[ADDR] = 'x;
      match_next = 'x;
    end else begin
      toggles       = $countones(KEY ^ key_last);
      segment1_hits = 0;
      hits          = 0;
      for (int w = 0; w < WORDS; w++) begin
        match_next[w] = setup_met ? (entry[w] === KEY) : 1'bx;
        if (entry[w][3:0] === KEY[3:0])
          segment1_hits++;
        if (entry[w] === KEY)
          hits++;
      end
      held = $countones(MATCH);

      energy_total += search_energy(toggles, segment1_hits, hits, held);
      key_last = KEY;
    end

    MATCH <= #(match_valid()) match_next;
  end

endmodule
