SALTA wake bench at the longest hold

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

* clock windows around each wake and the power-down between
vclk1 clk1 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 140)
vclk2 clk2 clk1 pulse(0 {vdd} 1200.5u 1n 1n 0.499u 1u 10)
vclk3 clk3 clk2 pulse(0 {vdd} 11205.5u 1n 1n 0.499u 1u 140)
rclk clk3 clk 1k

* controls
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd} 1205u {vdd} 1205.001u 0 11210u 0 11210.001u {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 127, the longest that the pins allow, and its sampling load
x1 inp inn out ready clk rst_n enable high high high high high high high vdd vddd 0 salta_channel
cload out 0 10p

.control
save v(out) v(ready) v(enable) v(x1.rst)
tran 0.1u 12215u 0 10u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst)
.endc

.end
