Reset and release block for the channel model

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* electrodes
rep 0 inp 51k
cep 0 inp 47n
ren 0 inn 51k
cen 0 inn 47n

* enable at 1 us, release 11 us later as with the shortest hold, through the kit's drivers
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vrst rst_src 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
xbuf_en en en_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_filter filter 0 vddd 0 sg13g2_buf_1

* channel, the output filter bypassed as through the wake, OUT at the amplifier
xin inp inn xp xn out vcm rst en vdd 0 salta_input
xamp xp xn out vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout out pin filter vdd 0 salta_out
cload pin 0 10p

* input network alone in reset, a 10 mV step on its positive lead at 3 us,
* with VCM and OUT held by a source, for the switch resistance
vcmsw vcmsw 0 {0.2*vdd}
vlead leadsw 0 pwl(0 0 3u 0 3.001u 10m)
vonsw onsw 0 {vdd}
xsw leadsw 0 xpsw xnsw vcmsw vcmsw onsw onsw vdd 0 salta_input

.control
save v(out) v(vcm) v(rst) v(en) i(vdd) v(leadsw) v(xpsw) v(vcmsw)
tran 0.01u 212u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata front_wake.txt v(out) v(vcm) v(rst) v(en) i(vdd) v(leadsw) v(xpsw) v(vcmsw)
.endc

.end
