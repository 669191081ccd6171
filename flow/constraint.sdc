# tidora_backend: timing constraints for the stock OpenROAD flow (flow/config.mk) and the logic_flow bench.
current_design tidora_backend

# 16 MS/s conversion clock. The flow's synthesis reads the period from the next line.
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the chip's clock generator and margin: 0.2 ns for setup, 0.05 ns for hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# th[64:1] and kreg[1:0] come from the analog core's samplers. The back-end takes them on the same rising edge
# that samples the next input. They settle by done, which the sequencer's budget puts at most 40 ns after the
# edge at every corner: 45 ns bounds the latest arrival. Their earliest change is the next conversion's first
# tap, several ns after the edge; it is not counted, so hold counts from the edge itself (-min 0).
# rst_n comes from the chip's reset logic on clk and is held to the same budget.
set data_inputs [concat [get_ports {th[*]}] [get_ports {kreg[*]}] [get_ports rst_n]]
set_input_delay -max 45.0 -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
# the samplers' output stages drive about as a sg13g2_buf_4
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# code and valid go to the chip's telemetry logic on the same clock: 10 ns is left for its wiring and setup;
# its hold is its own (-min 0).
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
# a few hundred micrometres of wire and a flip-flop's input on the telemetry side
set_load 0.02 [all_outputs]

# the Liberty fanout limit of 8 (IHP) holds for every net, the clock tree's too
set_max_fanout 8 [current_design]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
