* drive to x differs from drive to y, and the weights have no row for it
.subckt comparator clk inp inn outp outn vdd vss
C1 drive x 0.3e-15
C2 drive y 0.2e-15
.ends
