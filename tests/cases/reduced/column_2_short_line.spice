* the two-cell column with a resistor that lacks its second node and value, written for the dummy-wiring tests
.subckt column_2 BL0 BL1 WL0 WL1 VSS
X0 BL0__t0 WL0 q0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.09638 ps=0.97 w=0.42 l=0.5
X1 q1 WL1 BL0__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.09638 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.5
R0 BL0 BL0__n0 2
R1 BL0__n0 BL0__t0 240
R2 BL0__n0
R3 BL0__n1 BL0__t1 240
C0 BL0__n0 VSS 1e-15
C1 BL0__n1 BL1 0.5e-15
C2 BL0__t0 VSS 0.2e-15
C3 BL1 VSS 3e-15
.ends column_2
