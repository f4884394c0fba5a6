* SALTA passband bench body, shared by ac.sp and ac_gmin.sp

.include $ROOT/netlist/salta_channel.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* 1 V differential through the electrodes
vbodyp bodyp 0 dc 0 ac 0.5
vbodyn bodyn 0 dc 0 ac 0.5 180
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n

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
ac dec 20 100u 100k
let gain = db(v(out))
let peak = vecmax(gain)
let edge = peak - 3
meas ac low_edge when gain=edge rise=1
meas ac high_edge when gain=edge fall=last
meas ac gain_40hz find gain at=40
echo "f_low_hz = $&low_edge"
echo "f_high_hz = $&high_edge"
echo "midband_db = $&gain_40hz"
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain
.endc

