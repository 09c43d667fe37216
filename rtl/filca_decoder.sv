// ============================================================================
// filca_decoder.sv          Fine, Gray and parity decode, first difference
// ============================================================================
module filca_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  phase_bits,
  input  logic [7:0]  gray,
  output logic [10:0] dout,
  output logic        restart
);

  // Fine state
  // A single bubble in the thermometer costs at most one step, because the
  // count of ones is used rather than the position of the edge.
  logic       reference;
  logic [3:0] ones;
  logic [2:0] fine;

  assign reference = phase_bits[0];

  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + {3'b000, phase_bits[i]};
  end

  assign fine = reference ? 3'(ones - 4'd1) : 3'(4'd7 - ones);

  // Gray to binary
  logic [7:0] binary;

  assign binary[7] = gray[7];
  for (genvar i = 6; i >= 0; i--) begin : gray_chain
    assign binary[i] = binary[i + 1] ^ gray[i];
  end

  // Parity correction
  // The captured count lags the reference phase by the counter delay, so a
  // parity that disagrees with the sampled reference means one edge is still
  // in flight.
  logic [7:0]  coarse;
  logic [10:0] phase;

  assign coarse = binary + {7'd0, binary[0] ^ reference};
  assign phase  = {coarse, fine};

  // Reset release
  // Released through two flip-flops on the falling edge, and the output is
  // held at zero until two phases after the release are registered. After a
  // watchdog restart the output is held the same way, without the two
  // synchroniser edges.
  logic [1:0]  release_sync;
  logic [1:0]  registered;
  logic [10:0] last_phase;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // Stall watchdog
  // Inside the input range the ring advances at least 32 LSB per sample
  // (2 MHz), 64 LSB over two. Two codes in a row, each within NEAR_LSB of
  // zero and with a sum within STALL_LSB of zero, either way, mean the ring
  // has stopped, so restart clears the ring and resets the counter for one
  // sample period. Below the input range the bleed alone runs the ring near
  // 1.2 MHz, which this rule also restarts.
  // The sum is used because a held ring still moves the count by a pair of
  // PHI edges per sample, from the samplers' kickback, which gives codes near
  // 8 and 24 LSB in turn. RST_N holds the watchdog off.
  localparam logic [10:0]        NEAR_LSB  = 11'd40;
  localparam logic signed [11:0] STALL_LSB = 12'sd48;

  logic [10:0]        advance;
  logic [10:0]        last_advance;
  logic               have_last;
  logic signed [11:0] pair;
  logic               stalled;

  assign advance = phase - last_phase;
  assign pair    = $signed({advance[10], advance}) + $signed({last_advance[10], last_advance});
  assign stalled = (advance <= NEAR_LSB || advance >= 11'(-NEAR_LSB))
                && (last_advance <= NEAR_LSB || last_advance >= 11'(-NEAR_LSB))
                && pair >= -STALL_LSB && pair <= STALL_LSB;

  always_ff @(negedge clk or negedge release_sync[1]) begin
    if (!release_sync[1]) begin
      registered   <= 2'd0;
      last_phase   <= '0;
      dout         <= '0;
      last_advance <= '0;
      have_last    <= 1'b0;
      restart      <= 1'b0;
    end else if (restart) begin
      registered   <= 2'd0;
      dout         <= '0;
      have_last    <= 1'b0;
      restart      <= 1'b0;
    end else begin
      last_phase <= phase;
      if (registered != 2'd2) registered <= registered + 2'd1;
      dout <= (registered == 2'd0) ? 11'd0 : advance;
      if (registered != 2'd0) begin
        last_advance <= advance;
        have_last    <= 1'b1;
        if (stalled && have_last) begin
          restart    <= 1'b1;
          registered <= 2'd0;
          dout       <= '0;
        end
      end
    end
  end

endmodule
