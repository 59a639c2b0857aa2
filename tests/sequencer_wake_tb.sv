// Sequencer checks for the wake hold-off and the count difference, run in Icarus.
`timescale 1ns / 1ps
module sequencer_wake_tb;

  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic bit_in = 0;
  logic test_en, test_pol, busy, done, pass;
  logic signed [8:0] count_diff;
  int failures = 0;
  int clocks_to_gap;

  sequencer dut (
    .clk, .rst_n, .start, .bit_in,
    .window_lo (9'sd45), .window_hi (9'sd54),
    .test_en, .test_pol, .busy, .done, .pass, .count_diff
  );

  always #48.828 clk = ~clk;

  // Ones come at a density of 3/4 for positive current and 3/8 for negative.
  int phase = 0;
  always @(negedge clk) begin
    phase <= (phase + 1) % 8;
    bit_in <= test_pol ? (phase % 4 != 0) : (phase < 3);
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #5 rst_n = 1;

    // START ONE CLOCK AFTER RESET
    @(posedge clk);
    #5 start = 1;
    clocks_to_gap = 1;
    while (!test_en) begin
      @(posedge clk);
      #1 clocks_to_gap++;
    end
    check(clocks_to_gap >= 128, $sformatf("test current on %0d clocks after reset, before the wake time", clocks_to_gap));
    check(clocks_to_gap <= 130, $sformatf("test current on %0d clocks after reset", clocks_to_gap));
    check(test_pol == 1'b1, "first polarity drives current into WE");
    start = 0;

    // COUNT DIFFERENCE
    wait (done);
    @(negedge clk);
    check(count_diff == 9'sd48, $sformatf("count difference %0d, 96 - 48 = 48 expected", count_diff));
    check(pass == 1'b1, "48 lies in the window 45 to 54");
    check(!test_en && !busy, "test current off when done");

    // SECOND RUN FROM DONE
    #5 start = 1;
    @(posedge clk);
    #5 start = 0;
    check(test_en && test_pol, "second run starts from done");
    wait (done);
    @(negedge clk);
    check(count_diff == 9'sd48, "second run repeats the count difference");

    // RESET IN THE MIDDLE OF A RUN
    start = 1;
    repeat (40) @(posedge clk);
    #5 rst_n = 0;
    #1 check(!test_en && !done && !pass && count_diff == 0, "reset clears the run");
    $display("sequencer_wake_tb: %0d failures", failures);
    $finish;
  end

endmodule
