* magic-style netlist of one lone cell
.subckt cell a b c
C0 a b 0.5f $ area
C1 b c 250a
C2 a b 0.25f
C3 a c 0.001p
X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
