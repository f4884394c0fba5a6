SALTA input leakage bench

.include $ROOT/netlist/salta_channel.spice
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes at rest
rep bodyp inp 51k
cep bodyp inp 47n
ren bodyn inn 51k
cen bodyn inn 47n
vbodyp bodyp 0 0
vbodyn bodyn 0 0

* controls, powered and released
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en en high vddd 0 sg13g2_buf_1
xbuf_rst rst low vddd 0 sg13g2_buf_1
xbuf_filter filter high vddd 0 sg13g2_buf_1

* Hold X+ at VCM and X- at the amplifier's output. The pseudo-resistors then carry nothing
* and each source takes the net current that they would have to carry.
* The middle nodes have no tie, so each source sees its whole pair and
* the well junctions' leakage wherever it goes.
xin inp inn xp xn outa vcm rst en vdd 0 salta_input
xamp xp xn outa vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout outa out filter vdd 0 salta_out
vholdp xp vcm 0
vholdn xn outa 0
cload out 0 10p

.control
set num_threads=1
* Each hold source at -10, 0 and +10 mV: the current at 0 is the net leakage,
* the change across +-10 mV is the pseudo-resistor pair's conductance, and their
* ratio the DC drop. At tt a 2 mV step moved the pair's current by only 3e-18 A,
* at the solver's round-off. Currents near 1e-17 A are at that round-off, so
* figures there are bounds.
dc vholdp -10m 10m 10m
let leak_p = abs(i(vholdp)[1]) * 1e15
let drop_p = abs(i(vholdp)[1] / (i(vholdp)[2] - i(vholdp)[0]) * 20e-3) * 1e3
echo "x_leak_fa = $&leak_p"
echo "xp_vcm_mv = $&drop_p"
dc vholdn -10m 10m 10m
let leak_n = abs(i(vholdn)[1]) * 1e15
let drop_n = abs(i(vholdn)[1] / (i(vholdn)[2] - i(vholdn)[0]) * 20e-3) * 1e3
echo "x_leak_fa = $&leak_n"
echo "xn_out_mv = $&drop_n"

* well buffers' offsets from their middle nodes
op
let well_p_mv = (v(xin.well_p) - v(xin.mid_prp)) * 1e3
let well_n_mv = (v(xin.well_n) - v(xin.mid_prn)) * 1e3
echo "well_p_mv = $&well_p_mv"
echo "well_n_mv = $&well_n_mv"
.endc

.end
