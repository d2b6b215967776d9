* array_two, written by arcus-cells build from its description
.subckt array_two da ga db gb s b
XMDUMMY0 b b s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XMA0 da ga s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMA1 da ga s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMB0 db gb s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMB1 db gb s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMDUMMY1 b b s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XMDUMMY2 b b s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
XMB2 db gb s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMB3 db gb s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMA2 da ga s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMA3 da ga s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XMDUMMY3 b b s b sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
.ends
