* n_min1, written by arcus-cells build from its description
.subckt n_min1 d g s b
XM0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
