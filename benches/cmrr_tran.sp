SALTA common-mode rejection bench, transient

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* 100 mVpp of common mode at 50 Hz from 2 ms, one electrode with an extra
* 51 kOhm || 47 nF in series, as in the cmrr bench
vbody body 0 sin(0 50m 50 2m)
rep body inp 51k
cep body inp 47n
ren body mid 51k
cen body mid 47n
rex mid inn 51k
cex mid inn 47n

* channel, sequencer and a gain copy with 1 mVpp differential at 50 Hz
.include $ROOT/benches/gain_copy.inc

.control
set num_threads=1
save v(out) v(out_gain) v(ready) v(body) v(bodyp_gain) v(bodyn_gain)
tran 10u 62m 0 50u
set wr_singlescale
set wr_vecnames
wrdata cmrr_tran.txt v(out) v(out_gain) v(ready) v(body) v(bodyp_gain) v(bodyn_gain)
.endc

.end
