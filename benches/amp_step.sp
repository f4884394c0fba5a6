SALTA amplifier follower steps of both signs

.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000
.param vcm={0.2*vdd}

* supplies and unit bias devices
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* follower at the reset level, 100 mV up at 5 us and back down at 25 us, 10 ns edges
vin in 0 pulse({vcm} {vcm+0.1} 5u 10n 10n 20u 40u 1)
xamp in out out vbp vbn en vdd 0 salta_amp
cload out 0 10p

.control
set num_threads=1
save v(in) v(out)
tran 2n 45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata amp_step.txt v(in) v(out)
.endc

.end
