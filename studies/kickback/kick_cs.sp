kick_cs: kickback of inp floating on cs, with the swing of the drain of M1, one clocked period first
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Vcm cm 0 {vdd/2}
Vhold hold 0 pwl(0 1 21.99n 1 22n 0)
Ssample cm inp hold 0 sample
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e15
.param cs = 5p
Csample inp 0 {cs}
Vinn inn 0 {vdd/2}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
setplot const
let half = supply / 2
let invalid = 0
let kick_worst = 0
let reset_worst = 0
let drain_least = 10
let up_worst = 0
let down_worst = 0
setplot

* The first period (rising edge at 4 ns) brings the tail node to its clocked level, which the
* DC operating point misses by 0.25 V at ss and 125 C. The switch opens at 22 ns, the measured
* rising edge starts at 24 ns, its evaluate phase ends at 34 ns and the next rising edge starts at 44 ns.
foreach sign -1 1
  let level = half + $sign * 1e-3
  alter vinn dc = level
  tran 10p 44n
  meas tran first_p find v(outp) at=13.99n
  meas tran first_n find v(outn) at=13.99n
  meas tran before find v(inp) at=23.99n
  meas tran eval_high max v(inp) from=24n to=34n
  meas tran eval_low min v(inp) from=24n to=34n
  meas tran reset_high max v(inp) from=34n to=44n
  meas tran reset_low min v(inp) from=34n to=44n
  meas tran next find v(inp) at=43.99n
  meas tran end_p find v(outp) at=33.99n
  meas tran end_n find v(outn) at=33.99n
  meas tran drain_before find v(xdut.p) at=23.99n
  meas tran drain_low min v(xdut.p) from=24n to=34n

  * a valid decision of either polarity in both evaluates
  let p_wins = first_p gt 0.9 * supply and first_n lt 0.1 * supply
  let n_wins = first_n gt 0.9 * supply and first_p lt 0.1 * supply
  if p_wins = 0 & n_wins = 0
    let invalid = invalid + 1
  end
  let p_wins = end_p gt 0.9 * supply and end_n lt 0.1 * supply
  let n_wins = end_n gt 0.9 * supply and end_p lt 0.1 * supply
  if p_wins = 0 & n_wins = 0
    let invalid = invalid + 1
  end

  * worst of the evaluate peak and the residual, and the reset excursion on its own
  foreach kick eval_high-before before-eval_low abs(next-before)
    if $kick > kick_worst
      let kick_worst = $kick
    end
  end
  if eval_high - before > up_worst
    let up_worst = eval_high - before
  end
  if before - eval_low > down_worst
    let down_worst = before - eval_low
  end
  * the drain of M1, reset to vdd, and its fall in the evaluate
  if drain_before - drain_low < drain_least
    let drain_least = drain_before - drain_low
  end
  foreach excursion reset_high-before before-reset_low
    if $excursion > reset_worst
      let reset_worst = $excursion
    end
  end
  destroy all
end

* drain_least keeps its start of 10 where the drain of M1 was never measured, as on a block without node p
if invalid = 0 & drain_least < 10
  let kick_mv = kick_worst * 1e3
  let kick_reset_mv = reset_worst * 1e3
  echo "kick_mv = $&kick_mv"
  echo "kick_reset_mv = $&kick_reset_mv"
  let kick_up_mv = up_worst * 1e3
  let kick_down_mv = down_worst * 1e3
  echo "kick_up_mv = $&kick_up_mv"
  echo "kick_down_mv = $&kick_down_mv"
  echo "dv_drain_v = $&drain_least"
else
  echo "kick_cs: $&invalid of 4 evaluates without a valid decision, least drain fall $&drain_least V, so no figure"
end
.endc
