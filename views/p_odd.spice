* p_odd, written by arcus-cells build from its description
.subckt p_odd d g s b
XM0 d g s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.20155 pd=0.985 ps=1.97
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XM2 d g s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.100775 pd=0.985 ps=0.985
XM3 d g s b sky130_fd_pr__pfet_01v8 w=0.695 l=0.185 ad=0.100775 as=0.20155 pd=0.985 ps=1.97
.ends
