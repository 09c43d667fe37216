// ============================================================================
// filca_decoder_cosim.sv    Decoder wrapper for ngspice d_cosim
// ============================================================================
// vlnggen reorders ports, so every input goes in one vector and every output
// in another.
module filca_decoder_cosim (
  input  logic [17:0] pins_in,
  output logic [11:0] pins_out
);

  filca_decoder decoder (
    .clk        (pins_in[0]),
    .rst_n      (pins_in[1]),
    .phase_bits (pins_in[9:2]),
    .gray       (pins_in[17:10]),
    .dout       (pins_out[10:0]),
    .restart    (pins_out[11])
  );

endmodule
