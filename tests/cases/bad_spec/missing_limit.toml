[extraction]
rc = "typical"

[corners.tt]
rc = "typical"
mos = "mos_tt"
hbt = "hbt_typ"
cap = "cap_typ"
res = "res_typ"
dio = "dio_tt"
temp = 27
vdd = 1.2

[[row]]
id = "amplitude"
kind = "binding"
text = "t"
spec = "300 mV"
unit = "mV"
direction = "min"
corners = ["tt"]
