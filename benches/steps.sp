SALTA steps of both signs to the edges of the input range

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Electrodes, driven half each way. After the wake the input steps to +8 mV
* at 0.2 ms, back to 0 at 1.4 ms and to -1.8 mV at 2.6 ms, near both edges
* of the range about the level at release at ss_cold (-2.09 and +8.57 mV).
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 pwl(0 0 205u 0 205.01u 4m 1405u 4m 1405.01u 0 2605u 0 2605.01u -0.9m)
vbodyn bodyn 0 pwl(0 0 205u 0 205.01u -4m 1405u -4m 1405.01u 0 2605u 0 2605.01u 0.9m)

* clock for the wake and the output filter, which goes in 48 cycles after the release
vclk1 clk1 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 80)
rclk clk1 clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 10 on the pins and its sampling load
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload out 0 10p

.control
save v(out) v(ready) v(bodyp) v(bodyn)
tran 0.1u 3800u 0 1u
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(out) v(ready) v(bodyp) v(bodyn)
.endc

.end
