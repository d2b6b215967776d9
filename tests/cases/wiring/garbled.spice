* a capacitor line cut short
.subckt comparator clk inp inn outp outn vdd vss
X0 t clk vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 clk vdd 5e-15
C1 clk clkb
.ends comparator
