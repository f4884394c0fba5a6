SALTA supply ripple bench

.include $ROOT/netlist/salta_channel.spice
.include $ROOT/netlist/salta_seq_cosim.spice
.model salta_seq_model d_cosim simulation="$ROOT/build/cosim/salta_seq_cosim.so"
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* analog supply with 10 mVpp at 50 Hz from 2 ms, digital supply quiet
vdd vdd 0 sin({vdd} 5m 50 2m)
vddd vddd 0 {vdd}

* electrodes at rest
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* channel, sequencer and a gain copy with 1 mVpp differential at 50 Hz
.include $ROOT/benches/gain_copy.inc

.control
set num_threads=1
save v(out) v(out_gain) v(ready) v(vdd) v(bodyp_gain) v(bodyn_gain)
tran 10u 62m 0 50u
set wr_singlescale
set wr_vecnames
wrdata psrr_tran.txt v(out) v(out_gain) v(ready) v(vdd) v(bodyp_gain) v(bodyn_gain)
.endc

.end
