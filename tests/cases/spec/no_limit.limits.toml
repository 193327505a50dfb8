# limits table whose row has neither min nor max

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
unit = "mV"
cell = "kr_miller"
