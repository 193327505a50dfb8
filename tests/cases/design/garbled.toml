# garbled design point, the pull-down table is never closed

cell = "kr_miller"

[pull_down
w_um = 0.84
l_um = 0.5

[word_line]
asserted = 1.0
deasserted = 0.0
write_end = 1.0
