* Behavioural stand-in for the comparator, written for the bench tests. Each parameter is set by
* tests/test_benches.py: the trip point vos, the delays of outp and outn after clk, a kick onto inp
* for each decision, a residual step onto inp at 14.5 ns, both outputs high, swapped outputs, a loser
* that rises with the clock for 0.5 ns before it falls back, and a leak across the supply and a
* capacitor on the clock for the energy.
.subckt comparator clk inp inn outp outn vdd vss
.param vos=5m tdp=1n tdn=1n kickp=0 kickn=0 residual=0 both=0 swap=0 glitch=0 rleak=1g cclk=1e-18

* DECISION
Bwin win 0 V = swap + (1 - 2 * swap) * u(v(inp) - v(inn) - vos)
* an RC behind a copy of the clock crosses vdd/2 a time constant times ln 2 after the clock does
Bclk clk_copy 0 V = v(clk)
Rp clk_copy clkp 1k
Cp clkp 0 {tdp / 693.147}
Rn clk_copy clkn 1k
Cn clkn 0 {tdn / 693.147}
Rg clk_copy clkg 1k
Cg clkg 0 {0.5n / 693.147}
Bearly early 0 V = glitch * u(v(clk) - v(vdd) / 2) * (1 - u(v(clkg) - v(vdd) / 2))
Bp outp_i 0 V = v(vdd) * max(u(v(clkp) - v(vdd) / 2) * max(v(win), both), v(early))
Bn outn_i 0 V = v(vdd) * max(u(v(clkn) - v(vdd) / 2) * max(1 - v(win), both), v(early))
Rop outp_i outp 1k
Ron outn_i outn 1k

* KICK AND RESIDUAL, each a 10 fF capacitor onto inp
Bk kick_i 0 V = -v(vdd) * u(v(clk) - v(vdd) / 2) * (kickp * v(win) + kickn * (1 - v(win)))
Rk kick_i kick 1k
Ck inp kick 10f
Br rest_i 0 V = -v(vdd) * residual * u(time - 14.5n)
Rr rest_i rest 1k
Cr inp rest 10f

* SUPPLY AND CLOCK LOAD
Rleak vdd vss {rleak}
Cclk clk vss {cclk}
.ends comparator
