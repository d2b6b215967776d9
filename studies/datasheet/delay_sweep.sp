delay_sweep: clock to output against the input difference, each polarity, on the first rising edge
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
setplot const
let half = supply / 2
setplot

* inp - inn is +dv (outp must win) or -dv (outn must win); the evaluate runs from 2 ns to 12 ns.
* A delay is printed only where the right output wins and the loser stays below vdd/2.
foreach uv 500 1000 2000 5000 10000 20000 50000 100000
  foreach sign 1 -1
    if $sign > 0
      set win = outp
      set lose = outn
      set name = p
    else
      set win = outn
      set lose = outp
      set name = n
    end
    let level = half + $sign * $uv * 0.5e-6
    alter vinp dc = level
    let level = half - $sign * $uv * 0.5e-6
    alter vinn dc = level
    tran 10p 12n
    meas tran win_end find v($win) at=11.99n
    meas tran lose_end find v($lose) at=11.99n
    meas tran lose_peak max v($lose) from=2n to=12n
    if win_end > 0.9 * supply & lose_end < 0.1 * supply & lose_peak < half
      meas tran t_clk when v(clk)=$&half rise=1
      meas tran t_win when v($win)=$&half rise=1
      let delay_ns = (t_win - t_clk) * 1e9
      echo "delay_$name$uv = $&delay_ns"
    else
      echo "delay_sweep: no right decision at $sign times $uv uV"
    end
    destroy all
  end
end
.endc
