* wiring case: 6 fF of extracted capacitors beside a MIM
.subckt kr_miller BL BLB WL VDD VSS Q QB
XC QB Q sky130_fd_pr__cap_mim_m3_1 w=2.35 l=1.0
Cw0 Q QB 1e-15
Cw1 QB VSS 2e-15
Cw2 Q VSS 3e-15
.ends kr_miller
