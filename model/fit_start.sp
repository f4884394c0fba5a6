Amplifier start-up and slew for the channel model

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
xref en vcm vdd 0 salta_ref

* A 200 mV step down into a follower, for the slew rate. It saturates the
* pair, and a step up would leave the pair's input range at ss_cold.
vstep inr vcm pulse(0 -200m 20u 10n 10n 20u)
xbiasr en vbpr vbnr vdd 0 salta_bias
xampr inr outr outr vbpr vbnr en vdd 0 salta_amp
cloadr outr 0 10p

* reference from a cold start
xrefc en vcmc vdd 0 salta_ref
.ic v(vcmc)=0

* enable step into a follower, for the bias start-up
venable enable_src 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_src ens 1k
xrefs ens vcms vdd 0 salta_ref
xbiass ens vbps vbns vdd 0 salta_bias
vsupply vdd vdds 0
xamps vcms outs outs vbps vbns ens vdds 0 salta_amp
cloads outs 0 10p

.control
save i(vsupply) v(outs) v(outr) v(vcmc)
tran 10n 40u 0 50n
set wr_singlescale
set wr_vecnames
wrdata amp_start.txt i(vsupply) v(outs) v(outr) v(vcmc)
.endc

.end
