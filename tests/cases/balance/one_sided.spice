* p to vss with no mirror image at all
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 0.03e-15
.ends
