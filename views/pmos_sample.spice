* pmos_sample, written by arcus-cells build from its description
.subckt pmos_sample d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
