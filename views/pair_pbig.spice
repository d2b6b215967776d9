* pair_pbig, written by arcus-cells build from its description
.subckt pair_pbig da db ga gb s b
XMDUMMY0 b b b b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.2001 as=0.10005 pd=1.96 ps=0.98
XMDUMMY1 b b s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA0 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA1 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA2 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA3 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB0 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB1 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB2 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB3 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB4 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB5 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB6 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB7 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA4 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA5 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA6 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA7 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA8 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA9 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA10 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA11 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB8 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB9 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB10 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB11 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB12 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB13 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB14 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMB15 db gb s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA12 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA13 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA14 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMA15 da ga s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMDUMMY2 b b s b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.10005 pd=0.98 ps=0.98
XMDUMMY3 b b b b sky130_fd_pr__pfet_01v8 w=0.69 l=0.67 ad=0.10005 as=0.2001 pd=0.98 ps=1.96
.ends
