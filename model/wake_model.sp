Channel wake on the model

* kit and blocks, for the output filter that follows the model
.include blocks.inc
.include model.inc
.include $ROOT/model/salta_channel_model.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes, with a 4 mV differential step up after the wake window and down again
vstepp bodyp 0 pwl(0 0 1.05m 0 1.0501m 2m 1.45m 2m 1.4501m 0)
vstepn bodyn 0 pwl(0 0 1.05m 0 1.0501m -2m 1.45m -2m 1.4501m 0)
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n

* clock for the first 80 us, past the output filter, then stopped with the channel awake
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 80)
rclk clk_src clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 10 and its sampling load
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel_model
cload out 0 10p

.control
save v(out) v(ready) v(enable) v(x1.rst) v(bodyp) v(bodyn)
tran 0.01u 1850u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst) v(bodyp) v(bodyn)
.endc

.end
