SALTA noise bench

.include $ROOT/netlist/salta_channel.spice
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

* channel in normal operation, blocks as in salta_front
xin inp inn xp xn outa vcm rst en vdd 0 salta_input
xamp xp xn outa vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout outa out filter vdd 0 salta_out
cload out 0 10p

* Operating-point aid, not part of the channel. X+ and X- rest on pseudo-resistor
* pairs of 2.6 to 1200 TOhm, and ngspice finds no operating point there: the fA
* currents that set them lie far below its current tolerance. A 1e21 H tie holds
* each at its zero-drop level at DC and is open at every frequency analysed here
* (6e16 Ohm at 1e-5 Hz, 25 times the largest pair). The DC drops that the ties hide
* are the leak bench's xp_vcm_mv and xn_out_mv. The middle nodes of the pairs have
* no tie, since the operating point converges without one at every corner.
ltiep xp vcm 1e21
ltien xn outa 1e21

.control
set num_threads=1
noise v(out) vdm dec 40 0.5 1k 1
setplot noise2
let vn = sqrt(inoise_total^2) * 1e6
echo "vn_uvrms = $&vn"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* Noise that a sampler on OUT takes, over the whole band, referred to the input
* by the midband gain. The sampler folds all of it into its own band.
noise v(out) vdm dec 20 0.5 100meg 1
setplot noise4
let out_mv = onoise_total * 1e3
echo "sampled_out_mv = $&out_mv"
set sampled_out_mv = $&out_mv
ac lin 3 30 50
meas ac gain_40hz find vm(out) at=40
let sampled = $sampled_out_mv * 1e3 / gain_40hz
echo "sampled_uvrms = $&sampled"
.endc

.end
