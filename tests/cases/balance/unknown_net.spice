* a piece that is none of the block's nets
.subckt comparator clk inp inn outp outn vdd vss
C1 p a_12_34# 0.3e-15
.ends
