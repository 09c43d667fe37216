// ============================================================================
// filca_model.sv            Real-number model of the analog core
// ============================================================================
`timescale 1ns / 1ps

module filca_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  output logic [7:0] phase_bits,
  output logic [7:0] gray,
  output real        sampled_phase,
  output int         bubbles,
  output logic [7:0] in_flight
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam real FINE_STEPS  = 16.0;      // per ring period
  localparam real HALF_STEPS  = 8.0;       // between stage-0 crossings
  localparam real SUB_STEP    = 10.0e-9;   // 100 per sample period
  localparam real CLEAR_PHASE = 3.5;       // fine steps, between stages 3 and 4
  localparam real NEVER       = 1.0e30;
  localparam real PI          = 3.141592653589793;

  // --------------------------------------------------------------------------
  // Parameters and stimulus
  // --------------------------------------------------------------------------
  real       table_v[$];
  real       table_f[$];
  real       tau[8];
  real       aperture_count;
  real       aperture_phase;
  real       jitter_kappa;
  real       noise_density;
  real       input_lag;
  longint    seed;
  real       stall_time;
  real       stall_phi_rate;

  string     stimulus_kind;
  real       sine_offset;
  real       sine_amplitude;
  real       sine_frequency;
  real       pwl_t[$];
  real       pwl_v[$];

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  real        now;          // seconds
  real        lagged;       // VIN after the input lag, at now
  real        theta;        // ring phase since the clear, fine steps
  int         count;        // stage-0 crossings since the clear
  logic [7:0] settled;      // counter outputs with every due toggle applied
  real        toggle_time[$];
  int         toggle_bit[$];
  logic       held;
  logic       stalled;
  logic       stall_done;
  real        phi_next;

  longint unsigned jitter_state;
  longint unsigned noise_state;
  longint unsigned bubble_state;

  // --------------------------------------------------------------------------
  // Random streams
  // --------------------------------------------------------------------------
  function automatic longint unsigned mix(inout longint unsigned state);
    longint unsigned z;
    state = state + 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(inout longint unsigned state);
    longint unsigned bits;
    bits = mix(state) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // --------------------------------------------------------------------------
  // Input and V-to-f
  // --------------------------------------------------------------------------
  function automatic real interpolate(ref real xs[$], ref real ys[$], input real x);
    int low, high, middle;
    if (x <= xs[0]) return ys[0];
    if (x >= xs[xs.size() - 1]) return ys[ys.size() - 1];
    low = 0;
    high = xs.size() - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (xs[middle] <= x) low = middle;
      else high = middle;
    end
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low]);
  endfunction

  function automatic real vin(real t);
    if (stimulus_kind == "sine")
      return sine_offset + sine_amplitude * $sin(2.0 * PI * sine_frequency * t);
    return interpolate(pwl_t, pwl_v, t);
  endfunction

  function automatic real frequency(real v);
    return interpolate(table_v, table_f, v);
  endfunction

  // Area under the lagged input from t0 to t1, over which VIN is linear, and the
  // lagged input moved to t1. The lag is solved exactly on the segment.
  function automatic real lag_segment(real t0, real t1);
    real h, start, stop, slope, offset, decay, area;
    h = t1 - t0;
    start = vin(t0);
    stop = vin(t1);
    slope = (stop - start) / h;
    offset = lagged - start + slope * input_lag;
    decay = $exp(-h / input_lag);
    area = (start + 0.5 * slope * h - slope * input_lag) * h + offset * input_lag * (1.0 - decay);
    lagged = stop - slope * input_lag + offset * decay;
    return area;
  endfunction

  // Mean input over the next h seconds, which moves the lagged input to now + h.
  // A PWL corner inside the step splits it, so that a fast edge is not spread
  // over the whole step.
  function automatic real follow(real h);
    real t0, area;
    if (input_lag <= 0.0) return vin(now + 0.5 * h);
    t0 = now;
    area = 0.0;
    if (stimulus_kind == "pwl")
      foreach (pwl_t[i])
        if (pwl_t[i] > t0 && pwl_t[i] < now + h) begin
          area = area + lag_segment(t0, pwl_t[i]);
          t0 = pwl_t[i];
        end
    area = area + lag_segment(t0, now + h);
    return area / h;
  endfunction

  function automatic real present_input(real t);
    return (input_lag > 0.0) ? lagged : vin(t);
  endfunction

  // --------------------------------------------------------------------------
  // Counter
  // --------------------------------------------------------------------------
  // Gray bit that toggles when the count leaves n
  function automatic int toggled_bit(int n);
    int ones;
    ones = 0;
    while (ones < 7 && ((n >> ones) & 1) == 1) ones++;
    return ones;
  endfunction

  function automatic void count_edge(real t);
    int b;
    b = toggled_bit(count);
    count++;
    toggle_time.push_back(t + tau[b]);
    toggle_bit.push_back(b);
  endfunction

  function automatic void clear_core();
    theta = CLEAR_PHASE;
    count = 0;
    settled = '0;
    toggle_time.delete();
    toggle_bit.delete();
  endfunction

  // --------------------------------------------------------------------------
  // Ring integration
  // --------------------------------------------------------------------------
  // The ring never runs backwards, so a jitter draw that would reverse a
  // sub-step is cut to zero advance.
  function automatic void run_step(real h, real v);
    real f, advance, first, t0;
    t0 = now;
    if (noise_density > 0.0) v = v + noise_density * $sqrt(0.5 / h) * gauss(noise_state);
    f = frequency(v);
    advance = FINE_STEPS * f * h;
    if (jitter_kappa > 0.0) advance = advance + FINE_STEPS * f * jitter_kappa * $sqrt(h) * gauss(jitter_state);
    if (advance < 0.0) advance = 0.0;

    // stage-0 crossings in the step
    first = HALF_STEPS * ($floor(theta / HALF_STEPS) + 1.0);
    while (first <= theta + advance) begin
      count_edge(t0 + h * (first - theta) / advance);
      first = first + HALF_STEPS;
    end
    theta = theta + advance;
  endfunction

  function automatic void run_stalled(real t_end);
    if (stall_phi_rate <= 0.0) return;
    while (phi_next <= t_end) begin
      count_edge(phi_next);
      phi_next = phi_next + 1.0 / stall_phi_rate;
    end
  endfunction

  function automatic void advance_to(real t);
    real grid_next, t_next, v;
    while (now < t) begin
      grid_next = SUB_STEP * ($floor(now / SUB_STEP + 1.0e-6) + 1.0);
      t_next = (grid_next < t) ? grid_next : t;
      if (!held && !stalled && !stall_done && stall_time > now && stall_time < t_next)
        t_next = stall_time;
      if (!held && !stalled && !stall_done && stall_time <= now) begin
        stalled = 1'b1;
        phi_next = now + ((stall_phi_rate > 0.0) ? 1.0 / stall_phi_rate : NEVER);
      end
      v = follow(t_next - now);
      if (stalled) run_stalled(t_next);
      else if (!held) run_step(t_next - now, v);
      now = t_next;
    end
  endfunction

  // --------------------------------------------------------------------------
  // Reset and restart
  // --------------------------------------------------------------------------
  // A clear ends a stall, because the clear is what restarts a stopped ring.
  always @(rst_n or restart) begin
    advance_to($realtime * 1.0e-9);
    if (!rst_n || restart) begin
      held = 1'b1;
      if (stalled) stall_done = 1'b1;
      stalled = 1'b0;
      clear_core();
    end else begin
      held = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Sampling at the rising CLK edge
  // --------------------------------------------------------------------------
  function automatic logic stage_bit(real phase, int k);
    return logic'(int'($floor((phase - real'(k)) / HALF_STEPS)) & 1);
  endfunction

  always @(posedge clk) begin
    real ts, f, step_time, crossing, next_edge;
    logic [7:0] random_gray;
    logic [7:0] ideal_bits;
    logic [7:0] sampled_bits;
    int n, b;

    ts = $realtime * 1.0e-9;
    advance_to(ts);
    random_gray = '0;

    // counter toggles due, and those inside the aperture
    // The queue is not in time order, because tau differs from bit to bit.
    for (int i = toggle_time.size() - 1; i >= 0; i--) begin
      if (toggle_time[i] >= ts - 0.5 * aperture_count && toggle_time[i] <= ts + 0.5 * aperture_count)
        random_gray[toggle_bit[i]] = 1'b1;
      if (toggle_time[i] <= ts) begin
        settled[toggle_bit[i]] = ~settled[toggle_bit[i]];
        toggle_time.delete(i);
        toggle_bit.delete(i);
      end
    end
    in_flight = '0;
    foreach (toggle_bit[i]) in_flight[toggle_bit[i]] = 1'b1;

    // ideal phase bits, and stage crossings inside the aperture
    for (int k = 0; k < 8; k++) ideal_bits[k] = stage_bit(theta, k);
    sampled_bits = ideal_bits;
    f = frequency(present_input(ts));
    if (!held && !stalled && f > 0.0) begin
      step_time = 1.0 / (FINE_STEPS * f);

      // the next stage-0 crossing, for a toggle that lands inside the aperture
      next_edge = ts + (HALF_STEPS * ($floor(theta / HALF_STEPS) + 1.0) - theta) * step_time;
      b = toggled_bit(count);
      if (next_edge + tau[b] <= ts + 0.5 * aperture_count) random_gray[b] = 1'b1;

      for (n = int'($floor(theta)) - 8; n <= int'($floor(theta)) + 9; n++) begin
        crossing = ts + (real'(n) - theta) * step_time;
        if (real'(n) > CLEAR_PHASE && crossing >= ts - 0.5 * aperture_phase
            && crossing <= ts + 0.5 * aperture_phase)
          sampled_bits[((n % 8) + 8) % 8] = logic'(mix(bubble_state) & 1);
      end
    end

    for (int i = 0; i < 8; i++)
      gray[i] = random_gray[i] ? logic'(mix(bubble_state) & 1) : settled[i];
    phase_bits = sampled_bits;
    bubbles = $countones(sampled_bits ^ ideal_bits);
    sampled_phase = theta;
  end

  // --------------------------------------------------------------------------
  // Files
  // --------------------------------------------------------------------------
  function automatic void fail(string message);
    $fatal(1, "filca_model: %s", message);
  endfunction

  function automatic void read_parameters(string path);
    int fd, items, n;
    string key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    while (!$feof(fd)) begin
      items = $fscanf(fd, "%s", key);
      if (items != 1) break;
      if (key == "table") begin
        if ($fscanf(fd, "%d", n) != 1 || n < 2) fail("bad table length");
        for (int i = 0; i < n; i++) begin
          real v, f;
          if ($fscanf(fd, "%g %g", v, f) != 2) fail("bad table row");
          if (i > 0 && v <= table_v[i - 1]) fail("table voltages must increase");
          table_v.push_back(v);
          table_f.push_back(f);
        end
      end else if (key == "tau") begin
        for (int i = 0; i < 8; i++) if ($fscanf(fd, "%g", tau[i]) != 1) fail("bad tau");
      end else if (key == "seed") begin
        if ($fscanf(fd, "%d", seed) != 1) fail("bad seed");
      end else begin
        if ($fscanf(fd, "%g", value) != 1) fail({"bad value of ", key});
        case (key)
          "aperture_count": aperture_count = value;
          "aperture_phase": aperture_phase = value;
          "jitter_kappa":   jitter_kappa = value;
          "noise_density":  noise_density = value;
          "input_lag":      input_lag = value;
          "stall_time":     stall_time = value;
          "stall_phi_rate": stall_phi_rate = value;
          default:          fail({"unknown parameter ", key});
        endcase
      end
    end
    $fclose(fd);
    if (table_v.size() < 2) fail("no V-to-f table");
  endfunction

  function automatic void read_stimulus(string path);
    int fd, n;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    if ($fscanf(fd, "%s", stimulus_kind) != 1) fail("empty stimulus");
    if (stimulus_kind == "sine") begin
      if ($fscanf(fd, "%g %g %g", sine_offset, sine_amplitude, sine_frequency) != 3) fail("bad sine");
    end else if (stimulus_kind == "pwl") begin
      if ($fscanf(fd, "%d", n) != 1 || n < 1) fail("bad pwl length");
      for (int i = 0; i < n; i++) begin
        real t, v;
        if ($fscanf(fd, "%g %g", t, v) != 2) fail("bad pwl point");
        if (i > 0 && t <= pwl_t[i - 1]) fail("pwl times must increase");
        pwl_t.push_back(t);
        pwl_v.push_back(v);
      end
    end else begin
      fail({"unknown stimulus ", stimulus_kind});
    end
    $fclose(fd);
  endfunction

  initial begin
    string path;
    aperture_count = 0.0;
    aperture_phase = 0.0;
    jitter_kappa = 0.0;
    noise_density = 0.0;
    input_lag = 0.0;
    seed = 1;
    stall_time = NEVER;
    stall_phi_rate = 0.0;
    foreach (tau[i]) tau[i] = 0.0;
    if (!$value$plusargs("model=%s", path)) fail("no +model= file");
    read_parameters(path);
    if (!$value$plusargs("stimulus=%s", path)) fail("no +stimulus= file");
    read_stimulus(path);

    // Independent streams
    jitter_state = longint'(seed) * 3 + 1;
    noise_state  = longint'(seed) * 3 + 2;
    bubble_state = longint'(seed) * 3 + 3;
    void'(mix(jitter_state));
    void'(mix(noise_state));
    void'(mix(bubble_state));

    now = 0.0;
    lagged = vin(0.0);
    held = 1'b1;
    stalled = 1'b0;
    stall_done = 1'b0;
    phi_next = NEVER;
    clear_core();
    phase_bits = '0;
    gray = '0;
    bubbles = 0;
    in_flight = '0;
    sampled_phase = CLEAR_PHASE;
  end

endmodule
