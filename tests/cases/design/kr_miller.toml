# valid design point

cell = "kr_miller"

[pass_gate]
w_um = 0.42
l_um = 0.5

[pull_down]
w_um = 0.84
l_um = 0.5

[pull_up]
w_um = 0.42
l_um = 0.5

[capacitor]
w_um = 1.2
l_um = 2.0


[word_line]
asserted = 1.0
deasserted = 0.0
write_end = 1.0
[predicted]
unchecked = "kept as read"
