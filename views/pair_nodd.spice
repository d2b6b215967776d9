* pair_nodd, written by arcus-cells build from its description
.subckt pair_nodd da db ga gb s b
XMDUMMY0 b b b b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.40165 as=0.200825 pd=3.35 ps=1.675
XMDUMMY1 b b b b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMDUMMY2 b b s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMA0 da ga s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMB0 db gb s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMDUMMY3 b b s b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMDUMMY4 b b b b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.200825 pd=1.675 ps=1.675
XMDUMMY5 b b b b sky130_fd_pr__nfet_01v8 w=1.385 l=0.555 ad=0.200825 as=0.40165 pd=1.675 ps=3.35
.ends
