current_design ctrl

# VIRTUAL CLOCK
# hg and en are static pins, so the clock has no source. It only gives every
# port-to-port path a timed budget, and 10 ns is far above any gate delay.
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name vclk -period $clk_period

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock vclk [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock vclk [all_outputs]

# Switch gates in bias and lna, about 1 fF per um of width (77 um on hg_enb), and wire
set_load 0.1 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
