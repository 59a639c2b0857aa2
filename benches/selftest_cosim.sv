// Self-test sequencer as the self-test testbench sees it, with scalar ports for d_cosim.
`timescale 1ns / 1ps
module selftest_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic bit_in,
  input  logic lo_high,       // picks the window of the lo level that the testbench holds
  output logic test_en,
  output logic test_pol,
  output logic busy,
  output logic done,
  output logic pass,
  output logic c8, c7, c6, c5, c4, c3, c2, c1, c0
);

  // Windows are the predicted counts 49.9 (lo high) and 33.3 (lo low), +-5.
  logic signed [8:0] count_diff;

  sequencer dut (
    .clk, .rst_n, .start, .bit_in,
    .window_lo (lo_high ? 9'sd45 : 9'sd29),
    .window_hi (lo_high ? 9'sd54 : 9'sd38),
    .test_en, .test_pol, .busy, .done, .pass, .count_diff
  );

  assign {c8, c7, c6, c5, c4, c3, c2, c1, c0} = count_diff;

endmodule
