Channel block for the channel model

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* differential source in one lead, electrodes noiseless
vdm bodyp 0 dc 0 ac 1
rep bodyp inp 51k noisy=0
cep bodyp inp 47n
ren 0 inn 51k noisy=0
cen 0 inn 47n

* controls, powered and released
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en en high vddd 0 sg13g2_buf_1
xbuf_rst rst low vddd 0 sg13g2_buf_1
xbuf_filter filter high vddd 0 sg13g2_buf_1

* channel in normal operation
xin inp inn xp xn out vcm rst en vdd 0 salta_input
xamp xp xn out vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout out pin filter vdd 0 salta_out
cload pin 0 10p

* DC-only ties on the floating nodes, open at every frequency analysed, as in the ac bench
ltiep xp vcm 1e21
ltien xn out 1e21

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100u 100k
let gain = db(v(out))
wrdata front_ac.txt gain

noise v(out) vdm dec 10 0.5 1k 1
setplot noise1
wrdata front_noise.txt inoise_spectrum
setplot noise2
let vn = inoise_total * 1e6
echo "vn_uvrms = $&vn"
.endc

.end
