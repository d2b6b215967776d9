* balanced latch wiring, inp 0.65 fF lighter to vss than inn and outp with 1.09 fF to clkb that outn lacks
.subckt comparator clk inp inn outp outn vdd vss
C1 inp vss 2.51e-15
C2 inn vss 3.16e-15
C3 clkb outp 1.09e-15
C4 inp p 0.5e-15
C5 inn q 0.5e-15
.ends
