* wiring case: 6 fF of extracted capacitors and no MIM, as Magic extracts kr_base
.subckt kr_base BL BLB WL VDD VSS Q QB
X0 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.645 l=0.5
Rw0 Q Q__n1 47.998
Cw0 Q QB 1e-15
Cw1 QB VSS 2e-15
Cw2 Q__n1 VSS 3e-15
.ends kr_base
