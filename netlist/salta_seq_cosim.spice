* SALTA sequencer, co-simulated RTL

* The deck defines the d_cosim model salta_seq_model, because only the deck
* knows where the build is. The bridges draw no supply current.
* Drive rst_n high first and then low. Verilator sees no edge on a reset
* that is low from time zero, so the registers behind the clock gate then
* start at zero (amp_reset low, and no reset hold on the first wake).
.subckt salta_seq clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0
+ bias_en amp_reset ready filter_on vdd vss
asense [clk rst_n enable hold6 hold5 hold4 hold3 hold2 hold1 hold0]
+ [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0] salta_to_logic
aseq [d_clk d_rst_n d_enable d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0]
+ [d_bias_en d_amp_reset d_ready d_filter_on] salta_seq_model
adrive [d_bias_en d_amp_reset d_ready d_filter_on] [bias_en amp_reset ready filter_on] salta_to_pin

* pin loads of the cells
cclk clk vss 2f
crst_n rst_n vss 2f
cenable enable vss 2f
.ends

* bridges
.model salta_to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10
.model salta_to_pin dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2e-10 t_fall=2e-10
