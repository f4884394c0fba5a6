Amplifier poles against the two-pole approximation

.include corner.inc
.option gmin=1e-15 method=gear reltol=1e-4

* supplies, reference and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}
xref en vcm vdd 0 salta_ref
xbias en vbp vbn vdd 0 salta_bias

* open loop on 10 pF, closed at DC only so the output rests at VCM
vin inp vcm dc 0 ac 1
lservo out inn 1e9
cservo inn 0 1
vamp vdd vdda 0
xamp inp inn out vbp vbn en vdda 0 salta_amp
cload out 0 10p

.control
op
let gm1 = @n.xamp.xm1.nsg13_hv_pmos[gm]
let gm14 = @n.xamp.xm14.nsg13_lv_pmos[gm]
let gm15 = @n.xamp.xm15.nsg13_lv_nmos[gm]
echo "gm1 = $&gm1"
echo "gm14 = $&gm14"
let i_amp = i(vamp)
echo "gm15 = $&gm15"
echo "i_amp = $&i_amp"

ac dec 40 0.01 1g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac a0_db find gain at=0.01
let edge = a0_db - 3
meas ac f_3db when gain=edge fall=1
meas ac f_unity when gain=0 fall=1
meas ac phase_unity find phase when gain=0 fall=1
let margin = 180 + phase_unity
echo "a0_db = $&a0_db"
echo "f_3db_hz = $&f_3db"
echo "f_unity_hz = $&f_unity"
echo "margin_deg = $&margin"

* second pole where the lag reaches 135 degrees, first pole far below
meas ac f_lag135 when phase=-135 fall=1
echo "f_lag135_hz = $&f_lag135"
.endc

.end
