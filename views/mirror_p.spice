* mirror_p, written by arcus-cells build from its description
.subckt mirror_p dref dout1 dout2 g s b
XMDUMMY0 b b s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMB0 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB1 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA0 dout1 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA1 dout1 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB2 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB3 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR0 dref g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR1 dref g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR2 dref g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR3 dref g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB4 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB5 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA2 dout1 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMA3 dout1 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB6 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMB7 dout2 g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMDUMMY1 b b s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends
