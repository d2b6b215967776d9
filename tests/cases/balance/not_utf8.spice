* p carries 0.1 fF more to vss than q, and this comment holds the byte ÿ, which is not UTF-8
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.1e-15
C2 q vss 1.0e-15
.ends
