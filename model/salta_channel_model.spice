* SALTA channel top level on the Verilog-A model

* Same pins and sequencer as salta_channel. The deck defines salta_seq_model
* (the d_cosim build) and salta_va (the model card with its fitted values).
* The model ends at the amplifier's output, and the output filter is the block itself.
.subckt salta_channel_model inp inn out ready clk rst_n enable
+ hold6 hold5 hold4 hold3 hold2 hold1 hold0 vdd vddd vss
nchannel inp inn outa en rst vdd vss salta_va
xout outa out filter vdd vss salta_out

* sequencer
asense [clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0]
+ [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0] salta_to_logic
aseq [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0]
+ [d_bias_en d_amp_reset d_ready d_filter_on] salta_seq_model
adrive [d_bias_en d_amp_reset d_ready d_filter_on] [en rst ready filter] salta_to_pin
.ends

* bridges of the sequencer co-simulation
.model salta_to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10
.model salta_to_pin dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-10 t_fall=2e-10
