# limits table whose row lacks its unit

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
min = 600
cell = "kr_miller"
