SALTA amplifier phase margin bench

.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000
.param vcm={0.2*vdd}

* supplies and unit bias devices
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* follower at the reset level, broken at the output by the Tian probe
vin inp 0 {vcm}
xamp inp out outa vbp vbn en vdd 0 salta_amp
vprobe outa out dc 0 ac 1
iprobe 0 outa dc 0 ac 0
cload out 0 10p

.control
set num_threads=1
ac dec 40 100 100meg
let vx1r = real(v(outa))
let vx1i = imag(v(outa))
let ix1r = real(i(vprobe))
let ix1i = imag(i(vprobe))
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 100meg
let vx2r = real(v(outa))
let vx2i = imag(v(outa))
let ix2r = real(i(vprobe))
let ix2i = imag(i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata amp_pm.txt ac1.vx1r ac1.vx1i ac1.ix1r ac1.ix1i vx2r vx2i ix2r ix2i
.endc

.end
