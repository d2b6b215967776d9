.subckt cell a b
X0 a b a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
