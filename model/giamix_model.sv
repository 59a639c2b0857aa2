// Real-number model of the Giamix front end: TIA, mixer, CT delta-sigma loop and the self-test sequencer.
module giamix_model (
  input  logic              step,          // 32 steps a modulator clock
  input  logic              rst_n,
  input  logic              start,
  input  logic signed [8:0] window_lo,
  input  logic signed [8:0] window_hi,
  input  logic              lo_run,        // 1: lo runs at lo_hz, 0: lo held at lo_level
  input  logic              lo_level,
  output logic              clk,
  output logic              dout,
  output logic              test_en,
  output logic              test_pol,
  output logic              busy,
  output logic              done,
  output logic              pass,
  output logic signed [8:0] count_diff
);

  import param_file::*;

  localparam int  STEPS = 32;
  localparam real PI    = 3.14159265358979323846;
  localparam int  LEVELS = 7;

  // PARAMETERS
  // Block values come from the block simulations of one corner (+params=FILE), the stimulus
  // from the run (+stimulus=FILE). Voltages are taken relative to vcm.
  table_t block;
  table_t run;
  string  block_path;
  string  run_path;

  real clock_hz, h;
  real vrefp, vrefn;
  real tia_gain, tia_w, tia_high, tia_low, tia_offset;
  real rf, cf, rtest, test_switch;
  real noise_current, noise_voltage;
  real rin_p, rin_n, rmix_a, rmix_b, rdac1_p, rdac1_n, c1;
  real r2, c2, dac_ron;
  real g2_pp, g2_pn, g2_np, g2_nn;   // DAC2 conductance into vg2 side (first) from DAC side (second)
  real mixer_ron, dead_time, lo_delay;
  real int1_gain, int1_w, int1_swing, int1_offset;
  real int2_gain, int2_w, int2_swing, int2_offset;
  real comparator_offset, hysteresis;
  real rise_delay, fall_delay;
  real level_mv [LEVELS] = '{0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0};
  real rise_table [LEVELS];
  real fall_table [LEVELS];

  real i_dc, i_tone, f_tone;
  real sample_rs, sample_rct, sample_cdl;
  real ce_dc, ce_tone, f_ce_tone;
  real exc_shape, exc_low, f_low, exc_high, f_high;
  real lo_hz, lo_phase;
  int  substeps;
  longint peak_start;
  bit  noise_on, exact_edges, delay_from_input;
  longint unsigned noise_state;

  // STATE
  // vt, qf: TIA output and Cf voltage (vt - we)
  // x1, q1: first integrator differential output and C1 voltage (x1 + vg1)
  // x2, q2: second integrator, the same
  // vc: double-layer capacitor voltage of a Randles sample
  typedef struct {
    real vt, qf, x1, q1, x2, q2, vc;
  } state_t;

  typedef struct {
    real mixer;            // +1 vt side into vg1p, -1 into vg1n, 0 in the dead time
    real dac_p, dac_n;     // DAC levels against vcm
    real square;           // square excitation in volts
    bit  test_on;
    real test_level;
    real noise_i, noise_e;
  } drive_t;

  state_t s;
  real    t_now;
  longint step_count;
  real    dac_p, dac_n;             // present DAC levels
  real    next_p, next_n;           // levels after the pending edges
  real    edge_p, edge_n;           // times of the pending edges, 0 when none
  bit     decision;
  real    peak_vt, peak_x1, peak_x2;

  // INPUTS OF THE CHAIN
  function automatic real square_wave(real frequency, real time_s);
    real phase;
    phase = frequency * time_s - $floor(frequency * time_s);
    return (phase < 0.5) ? 1.0 : -1.0;
  endfunction

  function automatic real ce_voltage(real time_s, real square);
    real value;
    value = ce_dc + ce_tone * $sin(2 * PI * f_ce_tone * time_s);
    if (exc_shape == 2)
      value += exc_low * $sin(2 * PI * f_low * time_s) + exc_high * $sin(2 * PI * f_high * time_s);
    else
      value += square;
    return value;
  endfunction

  // Dead time is centred lo_delay after each lo pin edge.
  function automatic real mixer_sign(real time_s);
    real cycle, half, offset;
    if (!lo_run) return lo_level ? 1.0 : -1.0;
    cycle = lo_hz * (time_s - lo_delay) + lo_phase;
    half = 2 * cycle - $floor(2 * cycle);
    offset = half / (2 * lo_hz);
    if (offset < dead_time / 2 || offset > 1 / (2 * lo_hz) - dead_time / 2) return 0.0;
    return (cycle - $floor(cycle) < 0.5) ? 1.0 : -1.0;
  endfunction

  // EQUATIONS
  function automatic state_t slope(state_t x, drive_t d, real time_s);
    state_t dx;
    real we, i_cell, i_test, i_we;
    real vg1, vg1p, vg1n, i1p, i1n, ga, gb;
    real vg2, i2;

    // TIA: single-pole op-amp, Rf parallel Cf, sample and test current into WE
    we = x.vt - x.qf;
    i_cell = 0.0;
    dx.vc = 0.0;
    if (sample_rs > 0) begin
      i_cell = (ce_voltage(time_s, d.square) - we - x.vc) / sample_rs;
      if (sample_cdl > 0) dx.vc = (i_cell - x.vc / sample_rct) / sample_cdl;
    end
    i_test = d.test_on ? (d.test_level - we) / (rtest + test_switch) : 0.0;
    i_we = i_cell + i_test + i_dc + i_tone * $sin(2 * PI * f_tone * time_s) + d.noise_i;
    dx.qf = -(i_we + x.qf / rf) / cf;
    dx.vt = tia_w * (tia_offset + d.noise_e - we) - tia_w / tia_gain * x.vt;

    // FIRST INTEGRATOR: direct path, commutated Rmix currents and DAC1 into the virtual grounds
    vg1 = x.q1 - x.x1;
    vg1p = vg1 / 2;
    vg1n = -vg1 / 2;
    i1p = (x.vt - vg1p) / rin_p + (d.dac_p - vg1p) / (rdac1_p + dac_ron);
    i1n = -vg1n / rin_n + (d.dac_n - vg1n) / (rdac1_n + dac_ron);
    ga = 1 / (rmix_a + mixer_ron);
    gb = 1 / (rmix_b + mixer_ron);
    if (d.mixer > 0) begin
      i1p += ga * (x.vt - vg1p);
      i1n -= gb * vg1n;
    end else if (d.mixer < 0) begin
      i1p -= gb * vg1p;
      i1n += ga * (x.vt - vg1n);
    end
    dx.q1 = (i1p - i1n) / c1;
    dx.x1 = int1_w * (vg1 - int1_offset) - int1_w / int1_gain * x.x1;

    // SECOND INTEGRATOR
    // DAC2 enters as the conductances between each DAC side and each virtual ground, so a
    // resistor wired to the wrong side shows in the loop.
    vg2 = x.q2 - x.x2;
    i2 = (x.x1 - vg2) / r2
       + g2_pp * (d.dac_p - vg2 / 2) + g2_pn * (d.dac_n - vg2 / 2)
       - g2_np * (d.dac_p + vg2 / 2) - g2_nn * (d.dac_n + vg2 / 2);
    dx.q2 = i2 / c2;
    dx.x2 = int2_w * (vg2 - int2_offset) - int2_w / int2_gain * x.x2;
    return dx;
  endfunction

  function automatic state_t add(state_t x, state_t dx, real scale);
    state_t y;
    y.vt = x.vt + scale * dx.vt;
    y.qf = x.qf + scale * dx.qf;
    y.x1 = x.x1 + scale * dx.x1;
    y.q1 = x.q1 + scale * dx.q1;
    y.x2 = x.x2 + scale * dx.x2;
    y.q2 = x.q2 + scale * dx.q2;
    y.vc = x.vc + scale * dx.vc;
    return y;
  endfunction

  // Op-amp outputs stop at the ends of their range.
  function automatic state_t limit(state_t x);
    state_t y;
    y = x;
    if (y.vt > tia_high) y.vt = tia_high;
    if (y.vt < tia_low) y.vt = tia_low;
    if (y.x1 > int1_swing) y.x1 = int1_swing;
    if (y.x1 < -int1_swing) y.x1 = -int1_swing;
    if (y.x2 > int2_swing) y.x2 = int2_swing;
    if (y.x2 < -int2_swing) y.x2 = -int2_swing;
    return y;
  endfunction

  // Classical Runge-Kutta over one interval in which the switched inputs hold still.
  function automatic state_t integrate(state_t x, drive_t d, real t_start, real length);
    state_t k1, k2, k3, k4, y;
    int     count;
    real    dt, t;
    count = int'($ceil(length * substeps / h - 1e-9));
    if (count < 1) count = 1;
    dt = length / count;
    y = x;
    for (int index = 0; index < count; index++) begin
      t = t_start + index * dt;
      k1 = slope(y, d, t);
      k2 = slope(add(y, k1, dt / 2), d, t + dt / 2);
      k3 = slope(add(y, k2, dt / 2), d, t + dt / 2);
      k4 = slope(add(y, k3, dt), d, t + dt);
      y.vt += dt / 6 * (k1.vt + 2 * k2.vt + 2 * k3.vt + k4.vt);
      y.qf += dt / 6 * (k1.qf + 2 * k2.qf + 2 * k3.qf + k4.qf);
      y.x1 += dt / 6 * (k1.x1 + 2 * k2.x1 + 2 * k3.x1 + k4.x1);
      y.q1 += dt / 6 * (k1.q1 + 2 * k2.q1 + 2 * k3.q1 + k4.q1);
      y.x2 += dt / 6 * (k1.x2 + 2 * k2.x2 + 2 * k3.x2 + k4.x2);
      y.q2 += dt / 6 * (k1.q2 + 2 * k2.q2 + 2 * k3.q2 + k4.q2);
      y.vc += dt / 6 * (k1.vc + 2 * k2.vc + 2 * k3.vc + k4.vc);
      y = limit(y);
    end
    return y;
  endfunction

  function automatic real max3(real a, real b, real c);
    real largest;
    largest = a > b ? a : b;
    return largest > c ? largest : c;
  endfunction

  // EDGES INSIDE A STEP
  // Square edges of frequency f in (t_start, t_end), shifted by delay, at half-period phases.
  real edges [$];

  function automatic void add_edges(real frequency, real phase, real delay, real t_start, real t_end);
    real k, t;
    if (frequency <= 0) return;
    k = $floor(2 * (frequency * (t_start - delay) + phase)) + 1;
    t = (k / 2 - phase) / frequency + delay;
    while (t < t_end) begin
      if (t > t_start) edges.push_back(t);
      k += 1;
      t = (k / 2 - phase) / frequency + delay;
    end
  endfunction

  function automatic real dac_level(real present, real next, real edge_time, real time_s);
    return (edge_time > 0 && time_s >= edge_time) ? next : present;
  endfunction

  function automatic drive_t drive_at(real time_s);
    drive_t d;
    d.mixer = mixer_sign(time_s);
    d.dac_p = dac_level(dac_p, next_p, edge_p, time_s);
    d.dac_n = dac_level(dac_n, next_n, edge_n, time_s);
    d.square = 0.0;
    if (exc_shape == 1)
      d.square = exc_low * square_wave(f_low, time_s) + exc_high * square_wave(f_high, time_s);
    d.test_on = test_en;
    d.test_level = test_pol ? vrefp : vrefn;
    d.noise_i = 0.0;
    d.noise_e = 0.0;
    return d;
  endfunction

  // NOISE
  // Gaussian draws from a seeded xorshift generator, held for one step: a one-sided density S
  // becomes a variance of S times the step rate over two.
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2 * $ln(uniform())) * $cos(2 * PI * uniform());
  endfunction

  // COMPARATOR AND DAC
  // The latch takes longer to decide a small input, so the edge delay follows the input size
  // through the table of the block simulation, linear in the logarithm of the input.
  function automatic real edge_delay(bit rising, real input_v);
    real size_mv, position, fraction;
    int  index;
    if (!delay_from_input) return rising ? rise_delay : fall_delay;
    size_mv = (input_v < 0 ? -input_v : input_v) * 1e3;
    if (size_mv < 1e-3) size_mv = 1e-3;
    position = $ln(size_mv / level_mv[0]) / $ln(level_mv[1] / level_mv[0]);
    index = int'($floor(position));
    if (index < 0) index = 0;
    if (index > LEVELS - 2) index = LEVELS - 2;
    fraction = position - index;
    if (fraction > 1) fraction = 1;
    return rising ? rise_table[index] + fraction * (rise_table[index + 1] - rise_table[index])
                  : fall_table[index] + fraction * (fall_table[index + 1] - fall_table[index]);
  endfunction

  // The comparator sees inp - inn = x2n - x2p and gives dout = 1 for current into WE.
  task automatic decide();
    real input_v, threshold;
    bit  next;
    input_v = -s.x2;
    threshold = comparator_offset + (decision ? hysteresis / 2 : -hysteresis / 2);
    next = input_v > threshold;
    if (next != decision) begin
      next_p = next ? vrefp : vrefn;
      next_n = next ? vrefn : vrefp;
      edge_p = t_now + edge_delay(next, input_v - threshold);
      edge_n = t_now + edge_delay(!next, input_v - threshold);
    end
    decision = next;
  endtask

  // SET-UP
  string level_names [LEVELS] = '{"0p1mv", "0p3mv", "1mv", "3mv", "10mv", "30mv", "100mv"};

  initial begin
    if (!$value$plusargs("params=%s", block_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("stimulus=%s", run_path)) $fatal(1, "no +stimulus=FILE");
    param_file::load(block_path, block);
    param_file::load(run_path, run);

    clock_hz = get(block, "clock_hz", block_path);
    h = 1 / (clock_hz * STEPS);
    vrefp = get(block, "vrefp_v", block_path) - get(block, "vcm_v", block_path);
    vrefn = get(block, "vrefn_v", block_path) - get(block, "vcm_v", block_path);

    tia_gain = get(block, "tia_gain", block_path);
    tia_w = 2 * PI * get(block, "tia_gbw_hz", block_path);
    tia_high = get(block, "tia_out_high_v", block_path) - get(block, "vcm_v", block_path);
    tia_low = get(block, "tia_out_low_v", block_path) - get(block, "vcm_v", block_path);
    tia_offset = get(block, "tia_offset_v", block_path);
    rf = get(block, "rf_ohm", block_path);
    cf = get(block, "cf_f", block_path);
    rtest = get(block, "rtest_ohm", block_path);
    test_switch = get(block, "test_switch_ohm", block_path);
    noise_current = get(block, "tia_noise_current_a_rthz", block_path);
    noise_voltage = get(block, "tia_noise_voltage_v_rthz", block_path);

    rin_p = get(block, "rin_p_ohm", block_path);
    rin_n = get(block, "rin_n_ohm", block_path);
    rmix_a = get(block, "rmix_a_ohm", block_path);
    rmix_b = get(block, "rmix_b_ohm", block_path);
    rdac1_p = get(block, "rdac1_p_ohm", block_path);
    rdac1_n = get(block, "rdac1_n_ohm", block_path);
    c1 = get(block, "c1_f", block_path);
    r2 = get(block, "r2_ohm", block_path);
    g2_pp = get(block, "dac2_pp_s", block_path);
    g2_pn = get(block, "dac2_pn_s", block_path);
    g2_np = get(block, "dac2_np_s", block_path);
    g2_nn = get(block, "dac2_nn_s", block_path);
    c2 = get(block, "c2_f", block_path);
    dac_ron = get(block, "dac_ron_ohm", block_path);

    mixer_ron = get(block, "mixer_ron_ohm", block_path);
    dead_time = get(block, "lo_dead_time_s", block_path);
    lo_delay = get(block, "lo_delay_s", block_path);

    int1_gain = get(block, "int1_gain", block_path);
    int1_w = 2 * PI * get(block, "int1_gbw_hz", block_path);
    int1_swing = get(block, "int1_swing_v", block_path);
    int1_offset = get(block, "int1_offset_v", block_path);
    int2_gain = get(block, "int2_gain", block_path);
    int2_w = 2 * PI * get(block, "int2_gbw_hz", block_path);
    int2_swing = get(block, "int2_swing_v", block_path);
    int2_offset = get(block, "int2_offset_v", block_path);

    comparator_offset = get(block, "comparator_offset_v", block_path);
    hysteresis = get(block, "comparator_hysteresis_v", block_path);
    rise_delay = get(block, "dac_rise_delay_s", block_path);
    fall_delay = get(block, "dac_fall_delay_s", block_path);
    for (int index = 0; index < LEVELS; index++) begin
      rise_table[index] = get(block, {"dac_rise_delay_", level_names[index], "_s"}, block_path);
      fall_table[index] = get(block, {"dac_fall_delay_", level_names[index], "_s"}, block_path);
    end

    i_dc = get(run, "i_dc_a", run_path);
    i_tone = get(run, "i_tone_a", run_path);
    f_tone = get(run, "f_tone_hz", run_path);
    sample_rs = get(run, "sample_rs_ohm", run_path);
    sample_rct = get(run, "sample_rct_ohm", run_path);
    sample_cdl = get(run, "sample_cdl_f", run_path);
    ce_dc = get(run, "ce_dc_v", run_path);
    ce_tone = get(run, "ce_tone_v", run_path);
    f_ce_tone = get(run, "ce_tone_hz", run_path);
    exc_shape = get(run, "excitation_shape", run_path);
    exc_low = get(run, "excitation_low_v", run_path);
    f_low = get(run, "f_low_hz", run_path);
    exc_high = get(run, "excitation_high_v", run_path);
    f_high = get(run, "f_high_hz", run_path);
    lo_hz = get(run, "lo_hz", run_path);
    lo_phase = get(run, "lo_phase", run_path);
    substeps = int'(get(run, "substeps", run_path));
    peak_start = longint'(get(run, "peak_from_clock", run_path)) * STEPS;
    noise_on = get(run, "noise", run_path) != 0;
    exact_edges = get(run, "exact_edges", run_path) != 0;
    delay_from_input = get(run, "delay_from_input", run_path) != 0;
    noise_state = longint'(get(run, "seed", run_path)) * 64'd2654435761 + 64'd88172645463325252;

    if (substeps < 1) $fatal(1, "%s: substeps must be at least 1", run_path);

    // Runge-Kutta stays accurate while the fastest op-amp pole moves less than half a radian
    // in one substep.
    while (substeps * 0.5 < h * max3(tia_w, int1_w, int2_w)) substeps++;
    if (rf <= 0 || cf <= 0 || c1 <= 0 || c2 <= 0 || tia_gain <= 0 || int1_gain <= 0 || int2_gain <= 0)
      $fatal(1, "%s: a resistor, capacitor or gain is not positive", block_path);
    if (exc_shape != 1 && exc_shape != 2) $fatal(1, "%s: excitation_shape is 1 (square) or 2 (sine)", run_path);
    if (sample_cdl > 0 && sample_rct <= 0) $fatal(1, "%s: a Randles sample needs sample_rct_ohm", run_path);

    s = '{default: 0.0};
    t_now = 0;
    step_count = 0;
    decision = 1'b0;
    dac_p = vrefn;
    dac_n = vrefp;
    next_p = dac_p;
    next_n = dac_n;
    edge_p = 0;
    edge_n = 0;
    peak_vt = 0;
    peak_x1 = 0;
    peak_x2 = 0;
    clk = 1'b0;
    dout = 1'b0;
  end

  // ONE STEP
  // The modulator clock rises at the start of every 32nd step. The latch decides there, and
  // dout follows one step later, as the latch output does about 3 ns after the edge.
  always @(posedge step) begin
    drive_t d;
    real    t_end, noise_i, noise_e, t_a;

    if (step_count % STEPS == 0) decide();
    clk <= (step_count % STEPS) < STEPS / 2;
    if (step_count % STEPS == 1) dout <= decision;

    t_end = t_now + h;
    noise_i = 0.0;
    noise_e = 0.0;
    if (noise_on) begin
      noise_i = noise_current * $sqrt(1 / (2 * h)) * gaussian();
      noise_e = noise_voltage * $sqrt(1 / (2 * h)) * gaussian();
    end

    // Switched inputs hold between the edges found in this step. With exact_edges off they are
    // taken once at mid-step, which moves every edge to the nearest step boundary.
    edges.delete();
    if (exact_edges) begin
      if (lo_run) begin
        add_edges(lo_hz, lo_phase, lo_delay - dead_time / 2, t_now, t_end);
        add_edges(lo_hz, lo_phase, lo_delay + dead_time / 2, t_now, t_end);
      end
      if (exc_shape == 1) begin
        add_edges(f_low, 0.0, 0.0, t_now, t_end);
        add_edges(f_high, 0.0, 0.0, t_now, t_end);
      end
      if (edge_p > t_now && edge_p < t_end) edges.push_back(edge_p);
      if (edge_n > t_now && edge_n < t_end) edges.push_back(edge_n);
      edges.sort();
    end
    edges.push_back(t_end);

    t_a = t_now;
    foreach (edges[index]) begin
      if (edges[index] - t_a > 1e-18) begin
        d = drive_at(exact_edges ? (t_a + edges[index]) / 2 : t_now + h / 2);
        d.noise_i = noise_i;
        d.noise_e = noise_e;
        s = integrate(s, d, t_a, edges[index] - t_a);
        t_a = edges[index];
      end
    end

    // Pending DAC edges that this step passed
    if (edge_p > 0 && edge_p <= t_end + (exact_edges ? 0 : h / 2)) begin
      dac_p = next_p;
      edge_p = 0;
    end
    if (edge_n > 0 && edge_n <= t_end + (exact_edges ? 0 : h / 2)) begin
      dac_n = next_n;
      edge_n = 0;
    end

    if (s.vt != s.vt || s.x1 != s.x1 || s.x2 != s.x2) $fatal(1, "state is not a number at step %0d", step_count);
    // Peaks are taken over the record, after the lead-in
    if (step_count >= peak_start) begin
      if ((s.vt < 0 ? -s.vt : s.vt) > peak_vt) peak_vt = s.vt < 0 ? -s.vt : s.vt;
      if ((s.x1 < 0 ? -s.x1 : s.x1) > peak_x1) peak_x1 = s.x1 < 0 ? -s.x1 : s.x1;
      if ((s.x2 < 0 ? -s.x2 : s.x2) > peak_x2) peak_x2 = s.x2 < 0 ? -s.x2 : s.x2;
    end

    step_count++;
    t_now = step_count * h;
  end

  // SEQUENCER
  sequencer self_test (
    .clk, .rst_n, .start, .bit_in (dout), .window_lo, .window_hi,
    .test_en, .test_pol, .busy, .done, .pass, .count_diff
  );

endmodule
