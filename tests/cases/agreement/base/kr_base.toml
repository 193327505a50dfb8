# kr_base design point with predicted figures, each within 15 % of signoff/spec/values.csv

cell = "kr_base"

[pass_gate]
w_um = 0.42
l_um = 0.5

[predicted.hold_snm]
"tt -40" = 1080.0
"sf_hot 125" = 940.0

[predicted.read_snm]
"tt 125" = 330.0
"sf_hot 125" = 210.0

[predicted.write_margin]
"tt -40" = 1380.0
"fs_cold -40" = 1310.0

[predicted.qcrit_q]
"tt -40" = 20.0
"sf_hot 125" = 18.5

[predicted.qcrit_qb]
"tt -40" = 20.0
"sf_hot 125" = 18.5
