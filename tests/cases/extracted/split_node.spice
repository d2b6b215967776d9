* da split by a resistor, with 5 fF on the far node
.subckt split_node da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
R0 da da_1 1e3
C0 da s 1.0e-15
C1 db s 1.0e-15
C2 da_1 s 5e-15
.ends split_node
