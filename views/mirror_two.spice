* mirror_two, written by arcus-cells build from its description
.subckt mirror_two dref dout g s b
XMDUMMY0 b b s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMA0 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA1 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR0 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR1 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMDUMMY1 b b s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMDUMMY2 b b s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMR2 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR3 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA2 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA3 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMDUMMY3 b b s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends
