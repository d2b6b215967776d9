* n_wide5, written by arcus-cells build from its description
.subckt n_wide5 d g s b
XM0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
XM1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM2 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM3 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM4 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=0.725 pd=10.58 ps=5.29
.ends
