* cell, as signoff extract writes it
.subckt comparator a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a b 4.1334e-16
Cw1 a vss 1.2e-15
Cw2 b vdd 2.5e-16
.ends comparator
