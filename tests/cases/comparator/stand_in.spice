* Behavioural stand-in for the comparator, for the bench tests
.subckt comparator clk inp inn outp outn vdd vss
.param vos=5m tdp=1n tdn=1n kickp=0 kickn=0 residual=0 dip=0 both=0 swap=0 glitch=0 rleak=1g cclk=1e-18
+ rdrawp=1e12 rdrawn=1e12 first=1 cm=0 cmwin=1 vosfirst=0

* DECISION
* vosfirst adds to the offset before 20 ns only, as a first evaluate from the DC point may differ
Bwin win 0 V = swap + (1 - 2 * swap) * u(v(inp) - v(inn) - vos - vosfirst * (1 - u(time - 20n)))
* outside cmwin of vdd/2 + cm, the mean of the inputs sets both outputs high, as in a block without bias
Bcm badcm 0 V = u(abs((v(inp) + v(inn)) / 2 - v(vdd) / 2 - cm) - cmwin)
* an RC behind a copy of the clock crosses vdd/2 a time constant times ln 2 after the clock does
Bclk clk_copy 0 V = v(clk)
Rp clk_copy clkp 1k
Cp clkp 0 {tdp / 693.147}
Rn clk_copy clkn 1k
Cn clkn 0 {tdn / 693.147}
Rg clk_copy clkg 1k
Cg clkg 0 {0.5n / 693.147}
Bearly early 0 V = glitch * u(v(clk) - v(vdd) / 2) * (1 - u(v(clkg) - v(vdd) / 2))
Bp outp_i 0 V = v(vdd) * max(u(v(clkp) - v(vdd) / 2) * max(max(v(win), both), v(badcm)), v(early))
Bn outn_i 0 V = v(vdd) * max(u(v(clkn) - v(vdd) / 2) * max(max(1 - v(win), both), v(badcm)), v(early))
Rop outp_i outp 1k
Ron outn_i outn 1k

* FIRST PERIOD
* first scales the kick and the evaluate draw of the first period, so that the first evaluate can
* differ from the ones after it.
Blater later 0 V = first + (1 - first) * u(time - 20n)

* KICK, RESIDUAL AND RESET DIP, each a 10 fF capacitor onto inp
* A negative kickp or kickn kicks inp upwards. The residual steps at 34.5 ns and stays, and the dip
* lasts from 36 ns to 40 ns, both in the reset phase after the kickback bench's measured evaluate.
Bk kick_i 0 V = -v(vdd) * v(later) * u(v(clk) - v(vdd) / 2) * (kickp * v(win) + kickn * (1 - v(win)))
Rk kick_i kick 1k
Ck inp kick 10f
Br rest_i 0 V = -v(vdd) * residual * u(time - 34.5n)
Rr rest_i rest 1k
Cr inp rest 10f
Bd dip_i 0 V = -v(vdd) * dip * (u(time - 36n) - u(time - 40n))
Rd dip_i dip 1k
Cd inp dip 10f

* SUPPLY AND CLOCK LOAD
* the evaluate draw depends on which output wins
Rleak vdd vss {rleak}
Bdraw vdd vss I = v(vdd) * v(later) * u(v(clk) - v(vdd) / 2) * (v(win) / rdrawp + (1 - v(win)) / rdrawn)
Cclk clk vss {cclk}
.ends comparator
