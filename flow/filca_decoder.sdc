# ============================================================================
# filca_decoder.sdc         Decoder clock, port delays and derate
# ============================================================================
current_design filca_decoder

# Sample clock
# CLK rises to sample and falls to register, so every register of the
# decoder is clocked on the falling edge.
set period 1000.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Sampler outputs
# The samplers decide just after the rising edge. 50 ns covers a slow
# decision near zero input, and the bits hold until the next rising edge.
set sampled [get_ports {phase_bits[*] gray[*]}]
set_input_delay  -clock clk -max 50.0 $sampled
set_input_delay  -clock clk -min 0.0  $sampled
set_input_transition 0.5 $sampled

# Reset
# RST_N is asynchronous and released through the two-stage synchroniser.
set_input_delay  -clock clk 0.0 [get_ports rst_n]
set_input_transition 0.5 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
# DOUT and restart change after the falling edge and are read at the next
# rising edge, 500 ns later.
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
