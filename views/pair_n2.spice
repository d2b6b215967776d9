* pair_n2, written by arcus-cells build from its description
.subckt pair_n2 da db ga gb s b
XMDUMMY0 b b da b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMA0 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB0 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMDUMMY1 da b b b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMDUMMY2 b b db b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMDUMMY3 db b b b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends
