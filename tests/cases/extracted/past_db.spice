* db carries 0.0244 fF more than da (1.2244 against 1.2 fF), 2.03% more, just past 2%
.subckt past_db da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.000e-15
C1 db s 1.0244e-15
C2 da ga 0.200e-15
C3 db gb 0.200e-15
.ends past_db
