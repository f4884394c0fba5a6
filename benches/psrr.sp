SALTA supply rejection bench

.include $ROOT/netlist/salta_channel.spice
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* analog supply with 1 V of ripple, digital supply quiet
vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vdd}

* electrodes, the differential source off for the first run
vbodyp bodyp 0 dc 0 ac 0
vbodyn bodyn 0 dc 0 ac 0 180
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
* supply gain, then the differential gain with the ripple off
ac lin 1 50 50
let supply = abs(v(out))
alter vdd acmag = 0
alter vbodyp acmag = 0.5
alter vbodyn acmag = 0.5
ac lin 1 50 50
let differential = abs(v(out))
let psrr = db(differential / ac1.supply)
let supply_db = db(ac1.supply)
let differential_db = db(differential)
echo "supply_gain_db = $&supply_db"
echo "differential_gain_db = $&differential_db"
echo "psrr_db = $&psrr"
.endc

.end
