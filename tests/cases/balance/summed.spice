* p to vss +0.02 fF (0.2 mV at 10 mV/fF), clk to q +0.01 fF (-0.2 mV at tt), p to y +0.03 fF (-0.09 mV)
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.02e-15
C2 q vss 1.0e-15
C3 clk p 0.5e-15
C4 clk q 0.51e-15
C5 p y 0.23e-15
C6 q x 0.2e-15
.ends
