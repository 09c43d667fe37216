// ============================================================================
// filca_model_top.sv        Model and decoder on the ramp bench's timeline
// ============================================================================
`timescale 1ns / 1ps

module filca_model_top;

  // CLK rises at 0.1 us + k us, as in the ramp bench
  localparam real FIRST_RISE_NS = 100.0;
  localparam real HALF_PERIOD_NS = 500.0;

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

  int  samples;
  real release_time;
  int  out;

  initial begin
    string path;
    clk = 1'b0;
    rst_n = 1'b0;
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "filca_model_top: no +samples=");
    // Built with --no-sched-zero-delay, so every delay must be positive
    if (!$value$plusargs("release=%g", release_time) || release_time <= 0.0)
      $fatal(1, "filca_model_top: no +release= after time zero");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "filca_model_top: no +out=");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "filca_model_top: cannot write %s", path);
    fork
      begin
        #(release_time * 1.0e9);
        rst_n = 1'b1;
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

  // One line per sample period, read just after the falling edge
  initial begin
    #1;
    for (int k = 0; k < samples; k++) begin
      @(negedge clk);
      #1;
      $fwrite(out, "sample %0d %.6f %0d %0d\n", k, sampled_phase, dout, restart);
    end
    $fwrite(out, "end %0d\n", samples);
    $fclose(out);
    $finish;
  end

endmodule
