* a capacitor on da after the subcircuit has ended
.subckt after_ends da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.0e-15
C1 db s 1.0e-15
.ends after_ends
C2 da s 5e-15
