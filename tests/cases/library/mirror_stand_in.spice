* mirror_n stand-in written for the tests, so that the bench is tried apart from the drawn cell
* g is apart from dref as in views/mirror_n.spice, and the bench ties them
.subckt mirror_n dref dout g s b

* REFERENCE, one unit
XR0 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XR1 dref g s b sky130_fd_pr__nfet_01v8 w=1 l=1

* OUTPUT, four units
XO0 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO1 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO2 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO3 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO4 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO5 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO6 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
XO7 dout g s b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
