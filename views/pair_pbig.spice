* pair_pbig, written by arcus-cells build from its description
.subckt pair_pbig da db ga gb s b
XMD0 b b b b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.2001 as=0.10005 pd=1.27 ps=0.29
XMD1 b b s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA0 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA1 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA2 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA3 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB0 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB1 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB2 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB3 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB4 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB5 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB6 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB7 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA4 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA5 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA6 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA7 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA8 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA9 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA10 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA11 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB8 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB9 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB10 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB11 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB12 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB13 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB14 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMB15 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA12 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA13 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA14 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMA15 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMD2 b b s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.29 ps=0.29
XMD3 b b b b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.2001 pd=0.29 ps=1.27
.ends
