// Runs the model for a number of clocks and writes its bitstream, one bit a line.
module model_run;

  import param_file::*;

  logic              step = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic signed [8:0] window_lo, window_hi;
  logic              lo_run, lo_level;
  logic              clk, dout, test_en, test_pol, busy, done, pass;
  logic signed [8:0] count_diff;

  table_t run;
  string  run_path, bits_path;
  int     clocks, reset_clocks, start_clock, bits_file;
  longint clock_count = 0;

  giamix_model model (.*);

  // SET-UP
  // lo_mode: 0 held low, 1 held high, 2 running
  initial begin
    int lo_mode;
    if (!$value$plusargs("stimulus=%s", run_path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=FILE");
    param_file::load(run_path, run);
    clocks = int'(get(run, "clocks", run_path));
    reset_clocks = int'(get(run, "reset_clocks", run_path));
    start_clock = int'(get(run, "start_clock", run_path));
    lo_mode = int'(get(run, "lo_mode", run_path));
    window_lo = 9'(int'(get(run, "window_lo", run_path)));
    window_hi = 9'(int'(get(run, "window_hi", run_path)));
    if (lo_mode < 0 || lo_mode > 2) $fatal(1, "%s: lo_mode is 0, 1 or 2", run_path);
    lo_run = lo_mode == 2;
    lo_level = lo_mode == 1;
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "%s: cannot write", bits_path);
  end

  // STEPS
  always #1 step = ~step;

  // CLOCKS
  // Controls change on the falling clock edge, away from the sequencer's rising edge.
  always @(negedge clk) begin
    rst_n <= clock_count >= reset_clocks;
    start <= clock_count == start_clock;
  end

  always @(posedge clk) begin
    if (clock_count > 0) $fwrite(bits_file, "%0d\n", dout);
    clock_count++;
    if (clock_count > clocks) begin
      $fclose(bits_file);
      $display("peak_vt_v = %.6g", model.peak_vt);
      $display("peak_x1_v = %.6g", model.peak_x1);
      $display("peak_x2_v = %.6g", model.peak_x2);
      $display("count_diff = %0d", count_diff);
      $display("done = %0d", done);
      $display("pass = %0d", pass);
      $finish;
    end
  end

endmodule
