* SALTA channel top level

* bridges of the sequencer co-simulation
.model salta_to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10
.model salta_to_pin dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-10 t_fall=2e-10

* Analog channel, controls as pins. Benches without the sequencer use it,
* and break the follower loop between outa (amplifier) and out (network).
* The sampler sits on pin, behind the output filter.
.subckt salta_front inp inn outa out pin en rst filter vcm vdd vss
xin inp inn xp xn out vcm rst en vdd vss salta_input
xamp xp xn outa vbp vbn en vdd vss salta_amp
xbias en vbp vbn vdd vss salta_bias
xref en vcm vdd vss salta_ref
xout out pin filter vdd vss salta_out
.ends

* Whole channel with its wake sequencer. The deck defines the d_cosim
* model salta_seq_model, because only the deck knows where the build is.
.subckt salta_channel inp inn out ready clk rst_n enable
+ hold6 hold5 hold4 hold3 hold2 hold1 hold0 vdd vddd vss
xin inp inn xp xn outa vcm rst en vdd vss salta_input
xamp xp xn outa vbp vbn en vdd vss salta_amp
xbias en vbp vbn vdd vss salta_bias
xref en vcm vdd vss salta_ref
xout outa out filter vdd vss salta_out

* sequencer
asense [clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0]
+ [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0] salta_to_logic
aseq [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0]
+ [d_bias_en d_amp_reset d_ready d_filter_on] salta_seq_model
adrive [d_bias_en d_amp_reset d_ready d_filter_on] [seq_bias_en seq_amp_reset seq_ready seq_filter_on] salta_to_pin

* sequencer pin loads
cclk clk vss 2f
crst_n rst_n vss 2f
cenable enable vss 2f

* output drivers on the digital supply
xbuf_en en seq_bias_en vddd vss sg13g2_buf_1
xbuf_rst rst seq_amp_reset vddd vss sg13g2_buf_1
xbuf_ready ready seq_ready vddd vss sg13g2_buf_1
xbuf_filter filter seq_filter_on vddd vss sg13g2_buf_1

* control wire loads
cw_en en vss 20f
cw_rst rst vss 10f
cw_filter filter vss 10f
.ends
