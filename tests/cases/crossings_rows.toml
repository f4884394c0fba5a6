# Crossing test rows

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 50
unit = "dB"
samples = 20
corners = ["tt", "ss_cold", "ff_hot"]
about = "CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic"

[[spec]]
name = "pd_current"
figure = "powerdown.i_ua"
max = 1
unit = "uA"
about = "Power-down supply current"

[[spec]]
name = "gain"
figure = "channel.gain_db"
min = 39
max = 41
unit = "dB"
about = "Midband gain after a sequenced wake, every corner"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_uvrms"
max = 4
unit = "uVrms"
corners = ["tt"]
stretch = true
about = "Input-referred noise at typical, stretch goal"

[[spec]]
name = "xp_vcm"
figure = "leak.xp_vcm_mv"
max = 20
unit = "mV"
about = "X+ less VCM at the operating point, the pseudo-resistor's DC drop"

[[spec]]
name = "cmrr_low_supply"
figure = "cmrr.cmrr_db"
min = 50
unit = "dB"
samples = 20
corners = ["ff_hot"]
at = {vdd = 1.08}
about = "CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run"
