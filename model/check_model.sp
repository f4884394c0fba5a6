Channel model in normal operation

.include model.inc
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}

* differential source in one lead, electrodes noiseless
vdm bodyp 0 dc 0 ac 1
rep bodyp inp 51k noisy=0
cep bodyp inp 47n
ren 0 inn 51k noisy=0
cen 0 inn 47n

* powered and released
ven en 0 {vdd}
vrst rst 0 0
nchannel inp inn out en rst vdd 0 salta_va
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 100u 100k
let gain = db(v(out))
wrdata model_ac.txt gain

noise v(out) vdm dec 10 0.5 1k 1
setplot noise2
let vn = inoise_total * 1e6
echo "vn_uvrms = $&vn"
.endc

.end
