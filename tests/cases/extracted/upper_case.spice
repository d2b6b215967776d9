* 0.5 fF more on da, written as DA; SPICE names are case-insensitive
.subckt upper_case da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.0e-15
C1 DA s 0.5e-15
C2 db s 1.0e-15
.ends upper_case
