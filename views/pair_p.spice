* pair_p, written by arcus-cells build from its description
.subckt pair_p da db ga gb s b
XMDUMMY0 b b da b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMA0 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMB0 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMB1 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMA1 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMDUMMY1 da b b b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMDUMMY2 b b db b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMB2 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMA2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMA3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMB3 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMDUMMY3 db b b b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends
