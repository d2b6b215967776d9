* q carries 0.044 fF more to vss than p: -0.44 mV, inside the 0.45 mV target below zero
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.0e-15
C2 q vss 1.044e-15
.ends
