// ---------------------------------------------------------------------------
// abecam_bist.sv    self-test sequencer of the abecam macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module abecam_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic [15:0] match,
  output logic [15:0] key,
  output logic [15:0] din,
  output logic        we,
  output logic [3:0]  addr,
  output logic        pass,
  output logic        fail,
  output logic [3:0]  fail_idx,
  output logic        cb_done
);

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  // Steps 0 to 67, one a cycle: 16 writes and 2 searches of the
  // checkerboard, the same of its inverse, then 16 writes and 16 searches
  // of the walking one.

  localparam logic [6:0] CB_SEARCH   = 16;
  localparam logic [6:0] ICB_WRITE   = 18;
  localparam logic [6:0] ICB_SEARCH  = 34;
  localparam logic [6:0] WALK_WRITE  = 36;
  localparam logic [6:0] WALK_SEARCH = 52;
  localparam logic [6:0] LAST_STEP   = 67;

  typedef enum logic [1:0] {IDLE, RUN, DONE} state_t;

  state_t      state;
  logic [6:0]  step;
  logic        check;
  logic        check_cb_last;
  logic        check_last;
  logic [15:0] expected;

  function automatic logic [15:0] checkerboard(input logic odd, input logic inverse);
    return (odd ^ inverse) ? 16'h5555 : 16'haaaa;
  endfunction

  function automatic logic [3:0] step_index_of(input logic [6:0] value, input logic [6:0] first);
    return 4'(value - first);
  endfunction

  function automatic logic [3:0] lowest_set(input logic [15:0] bits);
    lowest_set = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (bits[i]) lowest_set = 4'(i);
  endfunction

  // -------------------------------------------------------------------------
  // Step decode
  // -------------------------------------------------------------------------

  logic        step_write;
  logic [3:0]  step_index;
  logic [15:0] step_data;
  logic [15:0] step_expected;

  always_comb begin
    step_write    = 1'b0;
    step_index    = 4'd0;
    step_data     = 16'h0000;
    step_expected = 16'h0000;

    if (step < CB_SEARCH) begin
      step_write = 1'b1;
      step_index = step[3:0];
      step_data  = checkerboard(step[0], 1'b0);
    end else if (step < ICB_WRITE) begin
      step_index    = step_index_of(step, CB_SEARCH);
      step_data     = checkerboard(step_index[0], 1'b0);
      step_expected = step_index[0] ? 16'haaaa : 16'h5555;
    end else if (step < ICB_SEARCH) begin
      step_write = 1'b1;
      step_index = step_index_of(step, ICB_WRITE);
      step_data  = checkerboard(step_index[0], 1'b1);
    end else if (step < WALK_WRITE) begin
      // Inverting both the entries and the keys leaves the match vector of
      // each search as it was in the checkerboard.
      step_index    = step_index_of(step, ICB_SEARCH);
      step_data     = checkerboard(step_index[0], 1'b1);
      step_expected = step_index[0] ? 16'haaaa : 16'h5555;
    end else if (step < WALK_SEARCH) begin
      step_write = 1'b1;
      step_index = step_index_of(step, WALK_WRITE);
      step_data  = 16'h0001 << step_index;
    end else begin
      step_index    = step_index_of(step, WALK_SEARCH);
      step_data     = 16'h0001 << step_index;
      step_expected = step_data;
    end
  end

  // -------------------------------------------------------------------------
  // Capture, compare and launch on CLK falling
  // -------------------------------------------------------------------------
  // MATCH of the search that ran while CLK was high is valid at this edge,
  // and the macro needs no hold, so the next inputs are launched on it too.
  // MATCH is valid only 0.3 ns before the edge, so it goes straight into
  // match_seen and is compared one edge later; a failure therefore stops
  // the sequence one step after the failing search.

  logic [15:0] match_seen;
  logic        seen_check;
  logic        seen_cb_last;
  logic        seen_last;
  logic [15:0] seen_expected;

  // The case inequality counts an unknown MATCH in simulation as a failure,
  // so a dead array cannot pass; synthesis reads it as an inequality.
  logic mismatch;
  assign mismatch = seen_check && (match_seen !== seen_expected);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      step          <= 7'd0;
      check         <= 1'b0;
      check_cb_last <= 1'b0;
      check_last    <= 1'b0;
      expected      <= 16'h0000;
      match_seen    <= 16'h0000;
      seen_check    <= 1'b0;
      seen_cb_last  <= 1'b0;
      seen_last     <= 1'b0;
      seen_expected <= 16'h0000;
      key           <= 16'h0000;
      din           <= 16'h0000;
      we            <= 1'b0;
      addr          <= 4'd0;
      pass          <= 1'b0;
      fail          <= 1'b0;
      fail_idx      <= 4'd0;
      cb_done       <= 1'b0;
    end else if (!test_en) begin
      state         <= IDLE;
      step          <= 7'd0;
      check         <= 1'b0;
      check_cb_last <= 1'b0;
      check_last    <= 1'b0;
      seen_check    <= 1'b0;
      seen_cb_last  <= 1'b0;
      seen_last     <= 1'b0;
      we            <= 1'b0;
      pass          <= 1'b0;
      fail          <= 1'b0;
      fail_idx      <= 4'd0;
      cb_done       <= 1'b0;
    end else begin

      // capture
      match_seen    <= match;
      seen_check    <= check && !fail && !mismatch;
      seen_cb_last  <= check_cb_last;
      seen_last     <= check_last;
      seen_expected <= expected;

      // compare
      if (mismatch) begin
        fail     <= 1'b1;
        fail_idx <= lowest_set(match_seen ^ seen_expected);
      end
      if (seen_check && seen_cb_last && !mismatch)
        cb_done <= 1'b1;
      if (seen_check && seen_last && !mismatch)
        pass <= 1'b1;

      // launch
      if (state != DONE && !fail && !mismatch) begin
        if (step == LAST_STEP)
          state <= DONE;
        else
          state <= RUN;
        step          <= step + 7'd1;
        key           <= step_data;
        din           <= step_data;
        we            <= step_write;
        addr          <= step_write ? step_index : 4'd0;
        check         <= !step_write;
        check_cb_last <= (step == WALK_WRITE - 7'd1);
        check_last    <= (step == LAST_STEP);
        expected      <= step_expected;
      end else begin
        state         <= DONE;
        we            <= 1'b0;
        check         <= 1'b0;
        check_cb_last <= 1'b0;
        check_last    <= 1'b0;
      end
    end
  end

endmodule
