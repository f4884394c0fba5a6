SALTA wake released on an R-wave peak, and its recovery by a repeated reset

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* The differential input stands at the 2 mV peak of an R wave through the
* first wake and its release, then returns to the baseline from 1 ms to 21 ms.
* Reset stored the peak, so OUT heads for 0.2 V below its level at release and
* meets its lower swing limit. At 25 ms the channel is put down and woken
* again, the repeated reset that the datasheet asks for, on the baseline.
vecg ecg 0 pwl(0 1m 1m 1m 21m 0)
eecgp bodyp 0 ecg 0 1
eecgn bodyn 0 ecg 0 -1
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n

* clock windows around each wake and the power-down between
vclk1 clk1 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u 45)
vclk2 clk2 clk1 pulse(0 {vdd} 25000.5u 1n 1n 0.499u 1u 45)
rclk clk2 clk 1k

* controls: enable at 5 us, down at 25 ms, up again at 25.02 ms
vrstn rstn_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.3u 0 0.301u {vdd})
rrstn rstn_src rst_n 1k
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd} 25m {vdd} 25.001m 0 25.02m 0 25.021m {vdd})
renable enable_src enable 1k
vhigh high 0 {vdd}
vlow low 0 0

* channel with hold = 10 and its sampling load
x1 inp inn out ready clk rst_n enable low low low high low high low vdd vddd 0 salta_channel
cload out 0 10p

.control
save v(out) v(ready) v(enable)
tran 1u 26.1m 0 10u
* OUT 1 ms after each enable, the lowest OUT on the baseline, and the change
* that the repeated reset leaves against the first wake's level
meas tran first_v find v(out) at=1.005m
meas tran low_v min v(out) from=21m to=25m
meas tran again_v find v(out) at=26.02m
let recover = abs(again_v - first_v) * 1e3
let swing = (first_v - low_v) * 1e3
echo "recover_mv = $&recover"
echo "swing_mv = $&swing"
.endc

.end
