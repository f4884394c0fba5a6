# Crossing test corners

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
