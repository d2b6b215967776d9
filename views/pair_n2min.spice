* pair_n2min, written by arcus-cells build from its description
.subckt pair_n2min da db ga gb s b
XMDUMMY0 b b da b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMA0 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMB0 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMDUMMY1 da b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMDUMMY2 b b db b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMDUMMY3 db b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends
