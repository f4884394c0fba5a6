SALTA wake bench, electrode step during power-down

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* A 300 mV step on the positive electrode at 1 ms, while the channel sleeps,
* 10 ms (four electrode time constants) before the wake. The wake restores
* the islands to VCM, so a step that the sleep kept would show here.
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 pwl(0 0 1m 0 1.001m 0.3)
vbodyn bodyn 0 0

* clock for the sequencer reset, then around the wake
vclk1 clk1 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 5)
vclk2 clk2 clk1 pulse(0 {vdd} 10995.5u 1n 1n 0.499u 1u 45)
rclk clk2 clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 11m 0 11.000001m {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 10 and its sampling load
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload out 0 10p

.control
set num_threads=1
save v(out) v(ready) v(enable) v(x1.rst)
tran 0.1u 12100u 0 10u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst)
.endc

.end
