# sequencer constraints, 40 MHz on CLK
current_design sequencer

set clk_period 25.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_transition 0.5 [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports RST_N]
set_load 0.010 [all_outputs]

# The outputs go to the phase driver's level shifters on AVDD, which keep a
# fifth of the period for themselves.
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# RST_N comes from the bench with no relation to CLK. At its release every flop
# but the synchronizer's first stage already sees its reset value at D, so we
# only bound the reset's delay to the flops and drop its hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
