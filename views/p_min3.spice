* p_min3, written by arcus-cells build from its description
.subckt p_min3 d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XM2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends
