* array_p3, written by arcus-cells build from its description
.subckt array_p3 da ga db gb dc gc s b
XMDUMMY0 b b b b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.20155 as=0.100775 pd=1.97 ps=0.985
XMDUMMY1 b b s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMA0 da ga s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMA1 da ga s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMB0 db gb s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMB1 db gb s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMC0 dc gc s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMC1 dc gc s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMB2 db gb s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMB3 db gb s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMA2 da ga s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMA3 da ga s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMDUMMY2 b b s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XMDUMMY3 b b b b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.20155 pd=0.985 ps=1.97
.ends
