// ============================================================================
// decoder_reset.sv          Decoder outputs known through reset, Icarus
// ============================================================================
`timescale 1ns / 1ps

module decoder_reset;

  logic        clk;
  logic        rst_n;
  logic [7:0]  phase_bits;
  logic [7:0]  gray;
  logic [10:0] dout;
  logic        restart;

  filca_decoder decoder (
    .clk        (clk),
    .rst_n      (rst_n),
    .phase_bits (phase_bits),
    .gray       (gray),
    .dout       (dout),
    .restart    (restart)
  );

  // CLK rises at 0.1 us + k us
  initial begin
    clk = 1'b0;
    #100;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // --------------------------------------------------------------------------
  // Check points
  // --------------------------------------------------------------------------
  integer check_points = 0;
  integer unknown_outputs = 0;
  integer seed = 5;

  task automatic look(input string where);
    integer unknown;
    unknown = 0;
    for (int i = 0; i < 11; i++) if ($isunknown(dout[i])) unknown++;
    if ($isunknown(restart)) unknown++;
    check_points++;
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("unknown: %0d bits at %.3f us, %s (dout %b, restart %b)", unknown, $realtime / 1000.0, where, dout,
               restart);
  endtask

  // Each sample period: look just after both edges
  task automatic periods(input integer count, input string where);
    repeat (count) begin
      @(posedge clk);
      #1 look({where, ", after the rising edge"});
      @(negedge clk);
      #1 look({where, ", after the falling edge"});
    end
  endtask

  // Known inputs change just after every rising edge, unknown ones stay X
  logic known;

  always @(posedge clk) begin
    #2;
    if (known) begin
      phase_bits = $random(seed);
      gray = $random(seed);
    end else begin
      phase_bits = 'x;
      gray = 'x;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    known = 1'b0;
    phase_bits = 'x;
    gray = 'x;
    rst_n = 1'b0;

    // reset from power-up, inputs unknown and then known
    #1 look("reset at power-up, inputs X");
    periods(3, "RST_N low, inputs X");
    known = 1'b1;
    periods(3, "RST_N low, inputs known");

    // release in the CLK-high phase, 0.3 us after the rising edge
    @(posedge clk);
    #300 rst_n = 1'b1;
    periods(4, "release sequence after a release with CLK high");
    periods(6, "running after a release with CLK high");

    // reset in the run with inputs unknown, release in the CLK-low phase
    @(posedge clk);
    #200 rst_n = 1'b0;
    known = 1'b0;
    phase_bits = 'x;
    gray = 'x;
    #1 look("reset asserted in the run, inputs X");
    periods(3, "RST_N low again, inputs X");
    known = 1'b1;
    periods(2, "RST_N low again, inputs known");
    @(negedge clk);
    #300 rst_n = 1'b1;
    periods(4, "release sequence after a release with CLK low");
    periods(6, "running after a release with CLK low");

    $display("check_points = %0d", check_points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end");
    $finish;
  end

endmodule
