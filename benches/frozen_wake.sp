SALTA wake with the release noise frozen on X

.include corner.inc
.include inject.inc
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes
rep 0 inp 51k
cep 0 inp 47n
ren 0 inn 51k
cen 0 inn 47n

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
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload out 0 10p

* Frozen release noise, a bench stimulus and no part of the channel. The charge
* q_inject enters X+ and leaves X- in 0.1 us, starting t_inject after the release,
* so that OUT settles by q_inject * 2 / Cf from where the noiseless wake ends.
iinjp 0 x1.xp pwl(0 0 {t_inject} 0 {t_inject + 1n} {q_inject / 0.1u} {t_inject + 0.1u} {q_inject / 0.1u}
+ {t_inject + 0.1u + 1n} 0)
iinjn x1.xn 0 pwl(0 0 {t_inject} 0 {t_inject + 1n} {q_inject / 0.1u} {t_inject + 0.1u} {q_inject / 0.1u}
+ {t_inject + 0.1u + 1n} 0)

.control
set num_threads=1
save v(out) v(ready) v(enable) v(x1.rst)
tran 0.01u 1010u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(ready) v(enable) v(x1.rst)
.endc

.end
