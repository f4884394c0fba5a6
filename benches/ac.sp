SALTA passband bench

.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000
.include $ROOT/benches/ac_body.inc

.end
