.subckt cell a b
C0 a b 0.5q
.ends
