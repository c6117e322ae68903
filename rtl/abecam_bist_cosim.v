// ---------------------------------------------------------------------------
// abecam_bist_cosim.v    sequencer with one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// KEY and DIN carry the same word in every step, so one field drives both
// sets of macro pins and the output vector stays within 32 bits.
module abecam_bist_cosim (
  input  wire [18:0] in_vec,
  output wire [27:0] out_vec
);

  wire [15:0] key;
  wire        we;
  wire [3:0]  addr;
  wire        pass;
  wire        fail;
  wire [3:0]  fail_idx;
  wire        cb_done;

  abecam_bist sequencer (
    .clk      (in_vec[18]),
    .rst_n    (in_vec[17]),
    .test_en  (in_vec[16]),
    .match    (in_vec[15:0]),
    .key      (key),
    .din      (),
    .we       (we),
    .addr     (addr),
    .pass     (pass),
    .fail     (fail),
    .fail_idx (fail_idx),
    .cb_done  (cb_done)
  );

  assign out_vec = {key, we, addr, pass, fail, fail_idx, cb_done};

endmodule
