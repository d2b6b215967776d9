* q carries 0.046 fF more to vss than p: -0.46 mV, just past the 0.45 mV target below zero
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.0e-15
C2 q vss 1.046e-15
.ends
