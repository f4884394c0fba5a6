SALTA wake bench, unequal electrodes after a long power-down

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Add a second 51 kOhm || 47 nF to the negative electrode. The run starts
* from the power-down operating point, the state after a sleep of any length.
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn mid 51k
cen bodyn mid 47n
rex mid inn 51k
cex mid inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* clock until ready
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 45)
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

.control
save v(out) v(ready) v(enable) v(x1.rst)
tran 0.1u 1105u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst)
.endc

.end
