SALTA passband bench at a lower gmin

* gmin 100 times below the other benches, which must leave f_low where it is
.option gmin=1e-17 method=gear reltol=1e-4 itl1=1000
.include $ROOT/benches/ac_body.inc

.end
