* a balanced pair followed by another subcircuit with 5 fF on its own net da
.subckt second_subcircuit da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.0e-15
C1 db s 1.0e-15
.ends second_subcircuit
.subckt other da s
C0 da s 5e-15
.ends other
