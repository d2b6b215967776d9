* cross_p, written by arcus-cells build from its description
.subckt cross_p d1 d2 s1 s2 b
XMDUMMY0 b b s1 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XM1_0 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XM1_1 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMDUMMY1 b b s2 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XM2_0 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XM2_1 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
