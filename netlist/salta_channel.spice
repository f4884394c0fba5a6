* SALTA channel top level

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

* Whole channel with its wake sequencer. The deck includes one view of
* salta_seq, the co-simulated RTL or the routed cells.
.subckt salta_channel inp inn out ready clk rst_n enable
+ hold6 hold5 hold4 hold3 hold2 hold1 hold0 vdd vddd vss
xin inp inn xp xn outa vcm rst en vdd vss salta_input
xamp xp xn outa vbp vbn en vdd vss salta_amp
xbias en vbp vbn vdd vss salta_bias
xref en vcm vdd vss salta_ref
xout outa out filter vdd vss salta_out

* sequencer
xseq clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0
+ seq_bias_en seq_amp_reset seq_ready seq_filter_on vddd vss salta_seq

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
