* db in two pieces, as an RC extraction names them, with the resistor between the pieces only
.subckt split_piece da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 da s 1.0e-15
C1 db s 1.0e-15
R0 db__1 db__2 20
C2 db__2 s 5e-15
.ends split_piece
