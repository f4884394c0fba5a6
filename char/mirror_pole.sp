First-stage mirror pole of the amplifier

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4

* supplies, reference and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
xref en vcm vdd 0 salta_ref
xbias en vbp vbn vdd 0 salta_bias

* open loop on 10 pF, closed at DC only, inputs quiet in ac
vin inp vcm dc 0
lservo out inn 1e9
cservo inn 0 1
xamp inp inn out vbp vbn en vdd 0 salta_amp
cload out 0 10p

* Test current into the mirror node. Its impedance falls 3 dB at the node's
* pole, gm of M3 over the gate and junction capacitance on n1d.
iprobe 0 xamp.n1d dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 100meg
let z = mag(v(xamp.n1d))
meas ac z_low find z at=1k
let edge = z_low / sqrt(2)
meas ac pole_hz when z=edge fall=1
let pole_khz = pole_hz / 1e3
echo "mirror_pole_khz = $&pole_khz"
.endc

.end
