SALTA common-mode rejection bench

.include $ROOT/netlist/salta_channel.spice
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* common-mode and differential sources
vcmin body 0 dc 0 ac 1
vdmp bodyp body dc 0 ac 0
vdmn bodyn body dc 0 ac 0 180

* electrodes, one with an extra 51 kOhm || 47 nF in series
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn mid 51k
cen bodyn mid 47n
rex mid inn 51k
cex mid inn 47n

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
* are the leak bench's xp_vcm_mv and xn_out_mv. The middle nodes of the pairs are
* tied to their X nodes the same way here, because without the ties 6 of 60
* mismatch samples found no operating point. The nominal benches run without them.
ltiep xp vcm 1e21
ltien xn outa 1e21
ltiemp xin.mid_prp xp 1e21
ltiemn xin.mid_prn xn 1e21

.control
ac lin 1 50 50
let common = abs(v(out))
alter vcmin acmag = 0
alter vdmp acmag = 0.5
alter vdmn acmag = 0.5
ac lin 1 50 50
let differential = abs(v(out))
let cmrr = db(differential / ac1.common)
let common_db = db(ac1.common)
let differential_db = db(differential)
echo "common_gain_db = $&common_db"
echo "differential_gain_db = $&differential_db"
echo "cmrr_db = $&cmrr"
.endc

.end
