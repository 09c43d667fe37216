// ============================================================================
// decoder_bench.sv          Self-checking decoder bench around the model
// ============================================================================
`timescale 1ns / 1ps

module decoder_bench;

  localparam real FIRST_RISE_NS  = 100.0;
  localparam real HALF_PERIOD_NS = 500.0;
  localparam int  MODULUS        = 2048;
  localparam int  STALL_LSB      = 8;
  localparam int  SHOWN          = 20;
  localparam real NEVER          = 1.0e30;

  // Watchdog expectations
  typedef enum int {NO, YES, EITHER} expect_t;

  logic        clk;
  logic        rst_n;
  logic [7:0]  phase_bits;
  logic [7:0]  gray;
  logic [10:0] dout;
  logic        restart;
  real         sampled_phase;
  int          bubbles;
  logic [7:0]  in_flight;

  filca_model core (
    .clk           (clk),
    .rst_n         (rst_n),
    .restart       (restart),
    .phase_bits    (phase_bits),
    .gray          (gray),
    .sampled_phase (sampled_phase),
    .bubbles       (bubbles),
    .in_flight     (in_flight)
  );

  filca_decoder decoder (
    .clk        (clk),
    .rst_n      (rst_n),
    .phase_bits (phase_bits),
    .gray       (gray),
    .dout       (dout),
    .restart    (restart)
  );

  // --------------------------------------------------------------------------
  // Case settings
  // --------------------------------------------------------------------------
  int  samples;
  real release_time;
  real pulse_low[2];
  real pulse_high[2];
  real stall_time;
  bit  phi_toggling;

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    if (!$value$plusargs("samples=%d", samples) || samples < 4) $fatal(1, "decoder_bench: no +samples=");
    // Built with --no-sched-zero-delay, so every delay must be positive
    if (!$value$plusargs("release=%g", release_time) || release_time <= 0.0)
      $fatal(1, "decoder_bench: no +release= after time zero");
    foreach (pulse_low[i]) begin
      pulse_low[i] = NEVER;
      pulse_high[i] = NEVER;
    end
    void'($value$plusargs("assert1=%g", pulse_low[0]));
    void'($value$plusargs("release1=%g", pulse_high[0]));
    void'($value$plusargs("assert2=%g", pulse_low[1]));
    void'($value$plusargs("release2=%g", pulse_high[1]));
    for (int i = 0; i < 2; i++) begin
      if (pulse_low[i] < NEVER) begin
        if (pulse_low[i] <= ((i == 0) ? release_time : pulse_high[i - 1])
            || pulse_high[i] <= pulse_low[i] || pulse_high[i] >= NEVER)
          $fatal(1, "decoder_bench: RST_N pulses out of order");
      end
    end
    stall_time = NEVER;
    void'($value$plusargs("stall_time=%g", stall_time));
    phi_toggling = $test$plusargs("phi_toggling");
    fork
      begin
        #(release_time * 1.0e9);
        rst_n = 1'b1;
        for (int i = 0; i < 2; i++) begin
          if (pulse_low[i] < NEVER) begin
            #((pulse_low[i] - $realtime * 1.0e-9) * 1.0e9);
            rst_n = 1'b0;
            #((pulse_high[i] - pulse_low[i]) * 1.0e9);
            rst_n = 1'b1;
          end
        end
      end
      begin
        #(FIRST_RISE_NS);
        forever begin
          clk = 1'b1;
          #(HALF_PERIOD_NS);
          clk = 1'b0;
          #(HALF_PERIOD_NS);
        end
      end
    join_none
  end

  // --------------------------------------------------------------------------
  // Reset release count
  // --------------------------------------------------------------------------
  // The first code after RST_N rises comes at the fourth falling edge.
  int edges_released;

  initial edges_released = 0;

  always @(negedge rst_n) edges_released = 0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Counters start at their declarations. Verilator 5.046 printed 0 for a
  // counter zeroed at the top of the checking process and raised in a
  // function that the process calls.
  int checks = 0;
  int failures = 0;
  int shown = 0;
  int restarts = 0;
  int recovered = 0;
  int overrange_restarts = 0;
  int cover_settled[2] = '{0, 0};
  int cover_flight[6] = '{0, 0, 0, 0, 0, 0};
  int cover_end_stage[4] = '{0, 0, 0, 0};
  int cover_wrap = 0;
  int phi_stall_restarts = 0;

  function automatic real wrapped(real value);
    real folded;
    folded = value - MODULUS * $floor(value / MODULUS);
    if (folded >= MODULUS / 2) folded = folded - MODULUS;
    return folded;
  endfunction

  // Whether the decoder must, must not or may call a code stalled
  function automatic expect_t stall_class(real advance, real tolerance);
    real size;
    size = wrapped(advance);
    if (size < 0.0) size = -size;
    if (size + tolerance <= STALL_LSB + 1) return YES;
    if (size - tolerance >= STALL_LSB) return NO;
    return EITHER;
  endfunction

  function automatic expect_t both(expect_t a, expect_t b);
    if (a == NO || b == NO) return NO;
    if (a == YES && b == YES) return YES;
    return EITHER;
  endfunction

  function automatic void check(bit ok, int k, string what);
    checks++;
    if (ok) return;
    failures++;
    if (shown < SHOWN) begin
      shown++;
      $display("FAIL sample %0d: %s", k, what);
    end
  endfunction

  initial begin
    real     phase_now, phase_last, error, tolerance, edge_time;
    int      bubbles_last;
    int      restart_edge;
    bit      valid, valid_last;
    expect_t stalled_now, stalled_last, expected;
    bit      stall_seen;

    phase_last = 0.0;
    bubbles_last = 0;
    restart_edge = -100;
    valid_last = 1'b0;
    stalled_last = NO;
    stall_seen = 1'b0;

    for (int k = 0; k < samples; k++) begin
      @(posedge clk);
      #1;

      // coverage of the sampled state
      if (rst_n && !restart) begin
        if (in_flight == '0) cover_settled[phase_bits[0]]++;
        for (int b = 0; b < 6; b++) if (in_flight[b]) cover_flight[b]++;
        if (in_flight[6]) cover_end_stage[gray[6] ? 2 : 0]++;
        if (in_flight[7]) cover_end_stage[gray[7] ? 3 : 1]++;
      end
      phase_now = sampled_phase;

      @(negedge clk);
      edge_time = $realtime * 1.0e-9;
      if (rst_n) edges_released++;
      #1;

      // stall cases stop the checks where the model's phase stops being the
      // decoder's input, and the PHI-toggling stall is reported on its own
      if (edge_time > stall_time && phi_toggling) begin
        stall_seen = 1'b1;
        if (restart) phi_stall_restarts++;
        continue;
      end

      valid = rst_n && edges_released >= 4 && k >= restart_edge + 3;
      tolerance = 1.0 + bubbles + bubbles_last;
      stalled_now = valid ? stall_class(phase_now - phase_last, tolerance) : NO;
      expected = (valid && valid_last) ? both(stalled_last, stalled_now) : NO;

      // watchdog
      if (expected == YES) check(restart == 1'b1, k, "stalled ring and no restart");
      if (expected == NO) begin
        check(restart == 1'b0, k, $sformatf("restart with advance %.2f", phase_now - phase_last));
      end
      if (!rst_n) check(restart == 1'b0, k, "restart while RST_N is low");

      // codes
      if (restart) begin
        check(dout == '0, k, $sformatf("DOUT %0d with restart high", dout));
        restarts++;
        restart_edge = k;
        if (phase_now - phase_last > 2000.0) overrange_restarts++;
      end else if (!valid) begin
        check(dout == '0, k, $sformatf("DOUT %0d before the first code", dout));
      end else begin
        error = wrapped(real'(dout) - (phase_now - phase_last));
        check(error < tolerance && error > -tolerance, k,
              $sformatf("DOUT %0d against advance %.3f", dout, phase_now - phase_last));
        if (k == restart_edge + 3 && phase_now - phase_last > 16.0) recovered++;
        if ($floor(phase_now / MODULUS) != $floor(phase_last / MODULUS)) cover_wrap++;
      end

      phase_last = phase_now;
      bubbles_last = bubbles;
      valid_last = valid && !restart;
      stalled_last = stalled_now;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("restarts = %0d", restarts);
    $display("recovered = %0d", recovered);
    $display("overrange_restarts = %0d", overrange_restarts);
    $display("cover settled_s0_low = %0d", cover_settled[0]);
    $display("cover settled_s0_high = %0d", cover_settled[1]);
    for (int b = 0; b < 6; b++) $display("cover flight_g%0d = %0d", b, cover_flight[b]);
    $display("cover flight_g6_rise = %0d", cover_end_stage[0]);
    $display("cover flight_g7_rise = %0d", cover_end_stage[1]);
    $display("cover flight_g6_fall = %0d", cover_end_stage[2]);
    $display("cover flight_g7_fall = %0d", cover_end_stage[3]);
    $display("cover phase_wrap = %0d", cover_wrap);
    if (phi_toggling) begin
      $display("phi_stall_seen = %0d", stall_seen);
      $display("phi_stall_restarts = %0d", phi_stall_restarts);
    end
    $display("end");
    $finish;
  end

endmodule
