* pair_nmin, written by arcus-cells build from its description
.subckt pair_nmin da db ga gb s b
XMD0 b b s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1 ps=0.29
XMA0 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMB0 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29
XMD1 b b s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1 ps=0.29
.ends
