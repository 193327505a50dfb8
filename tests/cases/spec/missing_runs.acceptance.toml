# acceptance limits without montecarlo_runs

# operating range
vdd_nominal_v = 3.3
vdd_range_v = [3.0, 3.6]
temp_range_c = [-40, 125]

# strike pulse, double exponential
qcrit_tau_rise_ps = 5
qcrit_tau_fall_ps = 50
qcrit_resolution_fc = 0.1

# sizing engine
montecarlo_first_seed = 1
agreement_pct = 15
agreement_rows = ["hold_snm", "read_snm", "write_margin", "qcrit_q", "qcrit_qb"]

# array benches
pattern_cycles_per_pattern = 16
pattern_cycle_ns = 10
word_line_edge_ps = 100
