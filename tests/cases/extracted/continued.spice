* a capacitor continued on a second line with m=2, which the reader must refuse rather than read as 1 fF
.subckt continued da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.0e-15
+ m=2
C1 db s 1.0e-15
.ends continued
