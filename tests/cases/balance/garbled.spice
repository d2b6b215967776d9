* a capacitance with a unit suffix
.subckt comparator clk inp inn outp outn vdd vss
C1 p vss 1.0fF
C2 q vss 1.0e-15
.ends
