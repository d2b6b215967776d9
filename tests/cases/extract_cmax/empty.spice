.subckt flat a
C0 a b 0.3f
.ends
