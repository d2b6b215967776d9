* p and q see the same wiring, and p to q is its own mirror image
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.0e-15
C2 q vss 1.0e-15
C3 p q 0.8e-15
C4 vdd vss 30e-15
.ends
