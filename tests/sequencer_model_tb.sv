// Self-checking testbench of the self-test sequencer inside the real-number model, one case a run.
module sequencer_model_tb;

  localparam int WAKE_CLOCKS  = 128;
  localparam int GAP_CLOCKS   = 16;
  localparam int COUNT_CLOCKS = 128;
  localparam int POL_CLOCKS   = GAP_CLOCKS + COUNT_CLOCKS;
  localparam int TEST_CLOCKS  = 2 * POL_CLOCKS;
  localparam int RESET_CLOCKS = 2;
  localparam int START_CLOCK  = 150;
  localparam int RERUN_CLOCK  = START_CLOCK + TEST_CLOCKS + 20;
  localparam int TAIL_CLOCKS  = 24;

  logic              step = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic signed [8:0] window_lo, window_hi;
  logic              lo_run = 1'b0;
  logic              lo_level;
  logic              clk, dout, test_en, test_pol, busy, done, pass;
  logic signed [8:0] count_diff;

  giamix_model model (.*);

  string   case_name;
  int      lo_value, low_bound, high_bound, expect_pass, expect_count;
  bit      count_known;
  int      start_clocks[$];    // clocks at which start is high
  int      run_starts[$];      // clocks at which a run must begin
  int      last_clock;
  bit      failed[string];
  bit      checked[string];
  int      clocks = 0;         // rising edges since reset release
  int      reset_edges = 0;
  int      ones_p, ones_n, runs_done;

  // Start pulses of pulsed_in_test, in clocks after the run begins. A start at offset 1 to 16 finds
  // the sequencer in GAP_P, 17 to 144 in COUNT_P, 145 to 160 in GAP_N and 161 to 288 in COUNT_N.
  int pulse_offsets[] = '{0, 1, GAP_CLOCKS, GAP_CLOCKS + 1, GAP_CLOCKS + COUNT_CLOCKS / 2,
                          POL_CLOCKS, POL_CLOCKS + 1, POL_CLOCKS + GAP_CLOCKS,
                          POL_CLOCKS + GAP_CLOCKS + 1, POL_CLOCKS + GAP_CLOCKS + COUNT_CLOCKS / 2,
                          TEST_CLOCKS};

  // CHECKS
  // A named check fails once, at its first miss, so the failure count is a count of checks.
  function automatic void check(input bit condition, input string name, input string detail);
    checked[name] = 1'b1;
    if (!condition && !failed.exists(name)) begin
      failed[name] = 1'b1;
      $display("FAIL %s: %s", name, detail);
    end
  endfunction

  // CASES
  // Every case is a list of clocks with start high and the clocks at which runs must begin. A start
  // taken at rising edge N moves the sequencer to GAP_P there, so test_en is high after edges N to
  // N + 287 and done from N + 288 on. Edge 1 is the first one after reset release.
  function automatic void set_case();
    case (case_name)
      "single": begin
        start_clocks = '{START_CLOCK};
        run_starts = '{START_CLOCK};
      end

      // WAKE takes edges 1 to 128, so start held from edge 2 is taken at edge 129, in IDLE.
      "held_in_wake": begin
        for (int clock = 2; clock <= WAKE_CLOCKS + 1; clock++) start_clocks.push_back(clock);
        run_starts = '{WAKE_CLOCKS + 1};
      end

      // Pulses at the first, second, middle and two last WAKE clocks, then one in IDLE.
      "pulsed_in_wake": begin
        start_clocks = '{1, 2, WAKE_CLOCKS / 2, WAKE_CLOCKS - 1, WAKE_CLOCKS, START_CLOCK};
        run_starts = '{START_CLOCK};
      end

      // start stays high up to the last COUNT_N clock and is low in DONE.
      "held_in_test": begin
        for (int clock = START_CLOCK; clock <= START_CLOCK + TEST_CLOCKS; clock++)
          start_clocks.push_back(clock);
        run_starts = '{START_CLOCK};
      end

      // One-clock pulses at the first and last clock of each state and inside each count.
      "pulsed_in_test": begin
        foreach (pulse_offsets[index]) start_clocks.push_back(START_CLOCK + pulse_offsets[index]);
        run_starts = '{START_CLOCK};
      end

      "rerun": begin
        start_clocks = '{START_CLOCK, RERUN_CLOCK};
        run_starts = '{START_CLOCK, RERUN_CLOCK};
      end

      default: $fatal(1, "unknown case %s", case_name);
    endcase
    last_clock = run_starts[run_starts.size() - 1] + TEST_CLOCKS + TAIL_CLOCKS;
  endfunction

  // SET-UP
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("lo_level=%d", lo_value)) $fatal(1, "no +lo_level=0|1");
    if (!$value$plusargs("window_lo=%d", low_bound)) $fatal(1, "no +window_lo=N");
    if (!$value$plusargs("window_hi=%d", high_bound)) $fatal(1, "no +window_hi=N");
    if (!$value$plusargs("expect_pass=%d", expect_pass)) $fatal(1, "no +expect_pass=0|1");
    count_known = $value$plusargs("expect_count=%d", expect_count);
    if (lo_value != 0 && lo_value != 1) $fatal(1, "lo_level is 0 or 1");
    if (expect_pass != 0 && expect_pass != 1) $fatal(1, "expect_pass is 0 or 1");
    if (low_bound < -256 || low_bound > 255 || high_bound < -256 || high_bound > 255)
      $fatal(1, "a window bound is outside 9 signed bits");
    lo_level = lo_value[0];
    window_lo = 9'(low_bound);
    window_hi = 9'(high_bound);
    set_case();
  end

  // STEPS
  always #1 step = ~step;

  // EXPECTED STATE
  // Clocks since the latest run began, or -1 before the first run
  function automatic int run_offset(input int clock);
    int offset = -1;
    foreach (run_starts[index])
      if (run_starts[index] <= clock) offset = clock - run_starts[index];
    return offset;
  endfunction

  // COUNTING
  always @(posedge clk) if (rst_n) clocks++;

  // Outputs are judged at the falling edge, half a clock after the sequencer's edge. dout there is
  // the bit that the sequencer takes at the next rising edge, so the ones are tallied here too.
  always @(negedge clk) begin
    int  offset, next;
    bit  running, positive, finished, counted_p, counted_n, released;
    string run_tag;

    released = rst_n;
    if (!rst_n) begin
      reset_edges++;
      released = reset_edges >= RESET_CLOCKS;
      rst_n <= released;
    end else begin
      offset = run_offset(clocks);
      running = offset >= 0 && offset < TEST_CLOCKS;
      positive = offset >= 0 && offset < POL_CLOCKS;
      finished = offset >= TEST_CLOCKS;
      run_tag = $sformatf("run %0d", runs_done + 1);

      check(test_en == running, "test_en",
            $sformatf("test_en %0d after clock %0d, %0d expected", test_en, clocks, running));
      check(test_pol == positive, "test_pol",
            $sformatf("test_pol %0d after clock %0d, %0d expected", test_pol, clocks, positive));
      check(busy == test_en, "busy",
            $sformatf("busy %0d with test_en %0d after clock %0d", busy, test_en, clocks));
      check(done == finished, "done",
            $sformatf("done %0d after clock %0d, %0d expected", done, clocks, finished));
      check(pass == (finished && expect_pass == 1), "pass",
            $sformatf("pass %0d after clock %0d, %0d expected", pass, clocks, finished && expect_pass == 1));

      if (offset == 0) begin
        ones_p = 0;
        ones_n = 0;
      end

      // RESULT
      if (offset == TEST_CLOCKS) begin
        $display("count_diff = %0d", count_diff);
        check(count_diff == 9'(ones_p - ones_n), {run_tag, " count"},
              $sformatf("count_diff %0d, the bitstream gives %0d - %0d",
                        count_diff, ones_p, ones_n));
        check(count_diff > 0, {run_tag, " sign"},
              $sformatf("count_diff %0d, positive expected for current into WE first", count_diff));
        if (count_known && runs_done == 0)
          check(count_diff == 9'(expect_count), {run_tag, " repeat"},
                $sformatf("count_diff %0d, %0d expected from the reference run",
                          count_diff, expect_count));
        runs_done++;
      end

      // BITS TAKEN AT THE NEXT EDGE
      next = run_offset(clocks + 1);
      counted_p = next > GAP_CLOCKS && next <= POL_CLOCKS;
      counted_n = next > POL_CLOCKS + GAP_CLOCKS && next <= TEST_CLOCKS;
      if (counted_p) ones_p += int'(dout);
      if (counted_n) ones_n += int'(dout);
    end

    start <= released && (clocks + 1) inside {start_clocks};

    if (clocks >= last_clock) begin
      $display("checks = %0d", checked.num());
      $display("failures = %0d", failed.num());
      $finish;
    end
  end

endmodule
