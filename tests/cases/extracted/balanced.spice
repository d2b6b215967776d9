* balanced pair wiring, written for the balance tests
.subckt balanced da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.000e-15
C1 db s 1.010e-15
C2 da db 0.870e-15
C3 da ga 0.200e-15
C4 db gb 0.200e-15
.ends balanced
