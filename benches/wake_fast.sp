SALTA wake bench at the fastest clock

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* clock at 1.1 MHz, the top of its range, rising at 0.5 us + n x 0.90909 us
vclk1 clk1 0 pulse(0 {vdd} 0.5u 1n 1n 0.45354u 0.90909u 45)
rclk clk1 clk 1k

* controls
* Enable rises 20 ns ahead of the edge at 5.04545 us, the phase that
* releases the reset soonest after enable.
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5.025u 0 5.026u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 0 on the pins and its sampling load
x1 inp inn out ready clk rst_n enable low low low low low low low vdd vddd 0 salta_channel
cload out 0 10p

.control
save v(out) v(ready) v(enable) v(x1.rst)
tran 0.01u 1100u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst)
.endc

.end
