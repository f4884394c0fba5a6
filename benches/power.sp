SALTA awake power bench

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes at rest
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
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
save v(ready) v(vdd) i(vdd)
tran 0.1u 1005u 0 2u
let power = -v(vdd) * i(vdd)
meas tran supply_w avg power from=205u to=1005u
let p_uw = supply_w * 1e6
let ready_end = v(ready)[length(v(ready)) - 1] / v(vdd)[length(v(vdd)) - 1]

* print the power of an awake channel only
if ready_end > 0.5
  echo "p_uw = $&p_uw"
else
  echo "power: ready is low at the end of the run"
end
.endc

.end
