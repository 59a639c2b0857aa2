// Sequencer outputs through reset, wake and one self-test, counting every output bit that is ever X or Z.
`timescale 1ns / 1ps
module sequencer_reset_tb;

  localparam int OUTPUT_BITS = 14;
  localparam int RESET_CLOCKS = 4;
  localparam int CLOCK_LIMIT = 1000;

  logic clk = 0;
  logic rst_n = 0;                       // low from time zero, before any clock edge
  logic start = 0;
  logic bit_in = 0;
  logic test_en, test_pol, busy, done, pass;
  logic signed [8:0] count_diff;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int clocks = 0;

  sequencer dut (
    .clk, .rst_n, .start, .bit_in,
    .window_lo (9'sd45), .window_hi (9'sd54),
    .test_en, .test_pol, .busy, .done, .pass, .count_diff
  );

  always #48.828 clk = ~clk;

  assign outputs = {test_en, test_pol, busy, done, pass, count_diff};

  function automatic string bit_name(input int index);
    string names[5] = '{"test_en", "test_pol", "busy", "done", "pass"};
    if (index < 9) return $sformatf("count_diff[%0d]", index);
    return names[OUTPUT_BITS - 1 - index];
  endfunction

  // SAMPLING
  // Each output is read 1 ns after every clock edge, once the edge has settled. Before the first
  // edge the registers hold X in RTL simulation, because the reset level set at time zero makes
  // no negedge event, so judging starts at that edge.
  always @(clk) begin
    #1;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown %s = %b at %0.3f ns", bit_name(index), outputs[index], $realtime);
      end
    end
  end

  // BIT PATTERN
  // Ones at a density of 3/4 for positive current and 3/8 for negative give 96 - 48 = 48.
  int phase = 0;
  always @(negedge clk) begin
    phase <= (phase + 1) % 8;
    bit_in <= test_pol ? (phase % 4 != 0) : (phase < 3);
  end

  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) $fatal(1, "sequencer_reset_tb: no DONE within %0d clocks", CLOCK_LIMIT);
  end

  task automatic expect_state(input logic want_en, input logic want_pol, input logic want_done, input string name);
    while (!(test_en === want_en && test_pol === want_pol && done === want_done)) begin
      @(posedge clk);
      #1;
    end
    $display("%s at clock %0d", name, clocks);
  endtask

  initial begin
    // RESET
    repeat (RESET_CLOCKS) @(posedge clk);
    #5 rst_n = 1;

    // WAKE
    repeat (140) @(posedge clk);
    if (test_en !== 1'b0 || done !== 1'b0) $fatal(1, "sequencer_reset_tb: not idle after wake");

    // ONE SELF-TEST
    #5 start = 1;
    @(posedge clk);
    #5 start = 0;
    expect_state(1, 1, 0, "GAP_P");
    expect_state(1, 0, 0, "GAP_N");
    expect_state(0, 0, 1, "DONE");
    #1;
    if (count_diff !== 9'sd48 || pass !== 1'b1)
      $fatal(1, "sequencer_reset_tb: count difference %0d and pass %b, 48 and 1 expected", count_diff, pass);

    repeat (4) @(posedge clk);
    #5 $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
