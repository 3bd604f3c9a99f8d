* sequencer_logic: Icarus sequencer in d_cosim with kit standard-cell output buffers

.subckt sequencer_logic DVDD VSS CLK RST_N STEER_A RST_A HOLD_A STEER_B RST_B HOLD_B HALF

* input bridges
* Threshold at DVDD/2 with in_low = in_high, so the bridge never reports an
* unknown state while an input edge passes through.
abridge_in [RST_N CLK] [rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p

* sequencer
* d_cosim maps the first node of a list to the top bit of the vector, so both
* lists run from the top bit down. The 100 ps output delay stands in for the
* clock-to-output time of the flops.
acore [rst_n_d clk_d] [half_d hold_b_d rst_b_d steer_b_d hold_a_d rst_a_d steer_a_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+ delay=100p

* output bridges
* Unknown outputs sit at mid-rail, so an unreset sequencer shows up in the waveforms.
abridge_out [half_d hold_b_d rst_b_d steer_b_d hold_a_d rst_a_d steer_a_d]
+ [half_b hold_b_b rst_b_b steer_b_b hold_a_b rst_a_b steer_a_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* output buffers
xbuf_steer_a STEER_A steer_a_b DVDD VSS sg13g2_buf_2
xbuf_rst_a   RST_A   rst_a_b   DVDD VSS sg13g2_buf_2
xbuf_hold_a  HOLD_A  hold_a_b  DVDD VSS sg13g2_buf_2
xbuf_steer_b STEER_B steer_b_b DVDD VSS sg13g2_buf_2
xbuf_rst_b   RST_B   rst_b_b   DVDD VSS sg13g2_buf_2
xbuf_hold_b  HOLD_B  hold_b_b  DVDD VSS sg13g2_buf_2
xbuf_half    HALF    half_b    DVDD VSS sg13g2_buf_2

.ends sequencer_logic
