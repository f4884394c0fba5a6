Amplifier block for the channel model

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4 itl1=1000

* supplies, reference and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
xref en vcm vdd 0 salta_ref

* open loop, closed at DC only so the output rests at VCM
vin inp vcm dc 0 ac 1
lservo out inn 1e9
cservo inn 0 1
xbias en vbp vbn vdd 0 salta_bias
xamp inp inn out vbp vbn en vdd 0 salta_amp
cload out 0 10p

* output range, a gain of 11 swept across the supply, returned to its own source
* so that the divider's current does not load the reference
vsweep ins vcm 0
xbiasg en vbpg vbng vdd 0 salta_bias
xampg ins fb outg vbpg vbng en vdd 0 salta_amp
rfeedback outg fb 100k
rground fb fbref 10k
vfbref fbref 0 {0.2*vdd}
cloadg outg 0 10p

* input range at the channel's own closed-loop gain of 100, swept the same way
vsweeph insh vcm 0
xbiash en vbph vbnh vdd 0 salta_bias
xamph insh fbh outh vbph vbnh en vdd 0 salta_amp
rfeedbackh outh fbh 990k
rgroundh fbh fbref 10k
cloadh outh 0 10p

.control
op
let v_cm = v(vcm)
echo "ref_level = $&v_cm"

ac dec 20 0.01 100meg
set wr_singlescale
set wr_vecnames
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
wrdata amp_ac.txt gain phase

dc vsweep -40m 100m 0.5m
wrdata amp_range.txt v(outg)

dc vsweeph -4m 12m 0.05m
wrdata amp_range100.txt v(outh)
.endc

.end
