SALTA bias start-up bench

.include $ROOT/netlist/salta_channel.spice
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* The run starts from zero node voltages (uic): with both copies in one deck
* ngspice finds no operating point at ss_cold, where one copy sits at zero
* supply and the other in power-down. The first copy's supplies rise in 1 us
* and it rests in power-down until the enable edge at 5 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
venable enable_src 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_src enable 1k
xbuf_en en enable vddd 0 sg13g2_buf_1
xbuf_rst rst vddd vddd 0 sg13g2_buf_1
xbuf_filter filter 0 vddd 0 sg13g2_buf_1
rep 0 inp 51k
cep 0 inp 47n
ren 0 inn 51k
cen 0 inn 47n
xin inp inn xp xn outa vcm rst en vdd 0 salta_input
xamp xp xn outa vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout outa out filter vdd 0 salta_out
cload out 0 10p

* unit copies of the bias currents
xcopyp copyp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vcopyp copyp 0 0
xcopyn copyn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcopyn vdd copyn 0

* 10 us supply ramp from 5 us with enable tied high
vramp vddr 0 pwl(0 0 5u 0 15u {vdd})
xbufr_en enr vddr vddr 0 sg13g2_buf_1
xbufr_rst rstr vddr vddr 0 sg13g2_buf_1
xbufr_filter filterr 0 vddr 0 sg13g2_buf_1
repr 0 inpr 51k
cepr 0 inpr 47n
renr 0 innr 51k
cenr 0 innr 47n
xinr inpr innr xpr xnr outar vcmr rstr enr vddr 0 salta_input
xampr xpr xnr outar vbpr vbnr enr vddr 0 salta_amp
xbiasr enr vbpr vbnr vddr 0 salta_bias
xrefr enr vcmr vddr 0 salta_ref
xoutr outar outr filterr vddr 0 salta_out
cloadr outr 0 10p
xcopypr copypr vbpr vddr vddr sg13_lv_pmos w=2u l=1u ng=1 m=1
vcopypr copypr 0 0
xcopynr copynr vbnr 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vcopynr vddr copynr 0

.control
set num_threads=1
save v(enable) v(vddr) i(vcopyp) i(vcopyn) i(vcopypr) i(vcopynr)
tran 0.01u 80u 0 0.1u uic
let unit_p = i(vcopyp)
let unit_n = i(vcopyn)
let ramp_p = i(vcopypr)
let ramp_n = i(vcopynr)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(enable) v(vddr) unit_p unit_n ramp_p ramp_n
.endc

.end
