kickback: disturbance of inp floating on 5 pF, with inn at vdd/2 + cm_shift -1 mV and +1 mV, one clocked period first
.param cm_shift = 0
.csparam supply = {vdd}
.csparam shift = {cm_shift}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Vcm cm 0 {vdd/2 + cm_shift}
Vhold hold 0 pwl(0 1 21.99n 1 22n 0)
Ssample cm inp hold 0 sample
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e15
Csample inp 0 5p
Vinn inn 0 {vdd/2 + cm_shift}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
setplot const
let mid = supply / 2 + shift
let invalid = 0
let kick_worst = 0
let reset_worst = 0
setplot

* The first period (rising edge at 4 ns) brings the tail node to its clocked level, which the
* DC operating point misses by 0.25 V at ss and 125 C. The switch opens at 22 ns, the measured
* rising edge starts at 24 ns, its evaluate phase ends at 34 ns and the next rising edge starts at 44 ns.
foreach sign -1 1
  let level = mid + $sign * 1e-3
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
  foreach excursion reset_high-before before-reset_low
    if $excursion > reset_worst
      let reset_worst = $excursion
    end
  end
  destroy all
end

if invalid = 0
  let kick_mv = kick_worst * 1e3
  let kick_reset_mv = reset_worst * 1e3
  echo "kick_mv = $&kick_mv"
  echo "kick_reset_mv = $&kick_reset_mv"
else
  echo "kickback: $&invalid of 4 evaluates without a valid decision, so no figure"
end
.endc
