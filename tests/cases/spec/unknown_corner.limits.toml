# limits table whose row names a corner that is not defined

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "write_time"
figure = "write_time.flip_ns"
max = 1.5
unit = "ns"
cell = "kr_miller_8x8"
corners = ["ss_warm"]
