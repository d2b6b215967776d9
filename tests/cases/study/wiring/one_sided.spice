* clkb reaches x and not y; p and q carry 1.0 and 1.2 fF to vss; p to q is its own mirror image
.subckt comparator clk inp inn outp outn vdd vss
C1 clkb x 0.04e-15
C2 p vss 1.0e-15
C3 q vss 1.2e-15
C4 p q 0.8e-15
.ends
