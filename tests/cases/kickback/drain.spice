* DRAIN OF M1
* p rests at vdd in reset and falls by fallp where outp wins or by falln where outn wins
.param fallp=1 falln=1
Bdrain p_i 0 V = v(vdd) - u(v(clk) - v(vdd) / 2) * (fallp * v(win) + falln * (1 - v(win)))
Rdrain p_i p 1k
Cdrain p 0 10f
