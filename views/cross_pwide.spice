* cross_pwide, written by arcus-cells build from its description
.subckt cross_pwide d1 d2 s1 s2 b
XMDUMMY0 b b b b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=1.45 as=0.725 pd=10.58 ps=5.29
XMDUMMY1 b b s1 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM1_0 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM1_1 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM1_2 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM1_3 d1 d2 s1 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMDUMMY2 b b b b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=1.45 as=0.725 pd=10.58 ps=5.29
XMDUMMY3 b b s2 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM2_0 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM2_1 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM2_2 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=0.725 pd=5.29 ps=5.29
XM2_3 d2 d1 s2 b sky130_fd_pr__pfet_01v8 w=5 l=0.355 ad=0.725 as=1.45 pd=5.29 ps=10.58
.ends
