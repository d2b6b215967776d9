* da carries 0.025 fF more than db (1.225 against 1.2 fF), just past 2%
.subckt heavy_da da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.025e-15
C1 db s 1.000e-15
C2 da ga 0.200e-15
C3 db gb 0.200e-15
.ends heavy_da
