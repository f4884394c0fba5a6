* SALTA channel with a gain copy for the 50 Hz rejection benches, shared by
* psrr_tran.sp and cmrr_tran.sp

* 1 mVpp differential at 50 Hz from 2 ms, for the gain copy only
vbodyp_gain bodyp_gain 0 sin(0 0.25m 50 2m)
vbodyn_gain bodyn_gain 0 sin(0 -0.25m 50 2m)
rep_gain bodyp_gain inp_gain 51k
cep_gain bodyp_gain inp_gain 47n
ren_gain bodyn_gain inn_gain 51k
cen_gain bodyn_gain inn_gain 47n

* Clock for 25 cycles, then stopped. Ready rises at 17.5 us, and the
* sequencer holds its state without a clock.
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 25)
rclk clk_src clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 10 and its sampling load
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload out 0 10p

* The gain copy is the channel's analog part and output buffers, driven from
* the sequencer of x1. A second d_cosim instance of the Verilator model
* crashes ngspice, so the two share one.
xin_gain inp_gain inn_gain xp_gain xn_gain outa_gain vcm_gain rst_gain en_gain vdd 0 salta_input
xamp_gain xp_gain xn_gain outa_gain vbp_gain vbn_gain en_gain vdd 0 salta_amp
xbias_gain en_gain vbp_gain vbn_gain vdd 0 salta_bias
xref_gain en_gain vcm_gain vdd 0 salta_ref
xout_gain outa_gain out_gain filter_gain vdd 0 salta_out
xbuf_en_gain en_gain x1.seq_bias_en vddd 0 sg13g2_buf_1
xbuf_rst_gain rst_gain x1.seq_amp_reset vddd 0 sg13g2_buf_1
xbuf_ready_gain ready_gain x1.seq_ready vddd 0 sg13g2_buf_1
xbuf_filter_gain filter_gain x1.seq_filter_on vddd 0 sg13g2_buf_1
cw_en_gain en_gain 0 20f
cw_rst_gain rst_gain 0 10f
cload_gain out_gain 0 10p
