* Noise frozen at release, estimated from .noise in the reset configuration
*
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the release noise is an estimate. The opening switches freeze
* the charge on each X island, Q = sum of C * (V(X) - V(neighbour)) over Cin,
* Cf and the input gate. Once the loop has made X- equal to X+ again, with the
* leads and VCM back at rest, OUT has moved by (Qp - Qn) / Cf. The noiseless
* behavioural source q below is that sum divided by Cf, and its noise,
* integrated over the whole band, is the frozen release step in rms. Cp is the
* gate capacitance of one input device (1.31 pF at tt from its model), taken to
* the tail, which carries the n-well.

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4

vdd vdd 0 {vdd}

* electrodes, 51 kOhm || 47 nF per lead, one lead carrying the noise input
vbody bodyp 0 dc 0 ac 1
rep bodyp inp 51k
cep bodyp inp 47n
ren 0 inn 51k
cen 0 inn 47n

* controls through 1 kOhm: powered, held in reset, filter bypassed
ven en_source 0 {vdd}
ren_drive en_source en 1k
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
vfilter filter_source 0 0
rfilter filter_source filter 1k

* the channel's four blocks, as in salta_front
xin inp inn xp xn outa vcm rst en vdd 0 salta_input
xamp xp xn outa vbp vbn en vdd 0 salta_amp
xbias en vbp vbn vdd 0 salta_bias
xref en vcm vdd 0 salta_ref
xout outa out filter vdd 0 salta_out
cload out 0 10p

* (Qp - Qn) / Cf, with Cin/Cf = 100 and Cp/Cf from the nominal Cf of 198 fF; Cf+ returns to vss
.param kin=100 kp=6.6
bq q 0 v = kin*(v(xp)-v(xin.lead_p)) + v(xp) + kp*(v(xp)-v(xamp.tail))
+ - kin*(v(xn)-v(xin.lead_n)) - (v(xn)-v(outa)) - kp*(v(xn)-v(xamp.tail))

.control
set num_threads=1
noise v(q) vbody dec 20 1 1g 1
setplot noise2
let frozen = onoise_total * 1e3
let three_sigma = 3 * frozen
echo "frozen_mv = $&frozen"
echo "frozen_3sigma_mv = $&three_sigma"
.endc

.end
