Channel wake on the model with the frozen release noise as a lead step

* kit and blocks, for the output filter that follows the model
.include blocks.inc
.include model.inc
.include $ROOT/model/salta_channel_model.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Electrodes, each lead stepped by half of v_frozen at t_frozen. A lead step
* of v hands each X island the charge Cin * v, as the frozen noise does, and
* moves OUT by the gain times v.
.include frozen.inc
rep 0 bodyp 51k
cep 0 bodyp 47n
ren 0 bodyn 51k
cen 0 bodyn 47n
vfrozenp bodyp inp pwl(0 0 {t_frozen} 0 {t_frozen + 10n} {v_frozen / 2})
vfrozenn bodyn inn pwl(0 0 {t_frozen} 0 {t_frozen + 10n} {-v_frozen / 2})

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
tran 0.01u 1010u 0 1u
set wr_singlescale
set wr_vecnames
wrdata frozen.txt v(out) v(ready) v(enable) v(x1.rst) v(bodyp) v(bodyn)
.endc

.end
