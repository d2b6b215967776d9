decision: clock to output at +1 mV and -1 mV about vdd/2 + cm_shift, and energy per decision after one clocked period
.param cm_shift = 0
.csparam supply = {vdd}
.csparam shift = {cm_shift}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Vinp inp 0 {vdd/2 + cm_shift}
Vinn inn 0 {vdd/2 + cm_shift}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
setplot const
let half = supply / 2
let mid = half + shift
let invalid = 0
let delay_worst = 0
let energy_worst = 0
let supply_worst = 0
setplot

* The delay is timed on the first rising edge (2 ns), from the DC operating point. Energy is taken
* over the second period (22 ns to 42 ns), after one clocked period has set the inner nodes.
foreach sign 1 -1
  if $sign > 0
    set win = outp
    set lose = outn
  else
    set win = outn
    set lose = outp
  end
  let level = mid + $sign * 0.5e-3
  alter vinp dc = level
  let level = mid - $sign * 0.5e-3
  alter vinn dc = level
  tran 10p 42n
  meas tran win_first find v($win) at=11.99n
  meas tran lose_first find v($lose) at=11.99n
  meas tran lose_first_peak max v($lose) from=2n to=12n
  meas tran win_end find v($win) at=31.99n
  meas tran lose_end find v($lose) at=31.99n
  meas tran lose_peak max v($lose) from=22n to=32n
  meas tran q_vdd integ i(vdd) from=22n to=42n
  meas tran q_clk integ i(vclk) from=22n to=32n

  * in both evaluates the winner must rise and the loser stay below vdd/2 throughout
  let first_right = win_first gt 0.9 * supply and lose_first lt 0.1 * supply and lose_first_peak lt half
  let end_right = win_end gt 0.9 * supply and lose_end lt 0.1 * supply and lose_peak lt half
  if first_right = 1 & end_right = 1
    meas tran t_clk when v(clk)=$&half rise=1
    meas tran t_win when v($win)=$&half rise=1
    let delay = t_win - t_clk
    if delay > delay_worst
      let delay_worst = delay
    end
  else
    let invalid = invalid + 1
  end

  * the clock charge counts only up to the falling ramp, as a CMOS driver gives it back to vss
  let energy = -supply * (q_vdd + q_clk)
  if energy > energy_worst
    let energy_worst = energy
  end
  * the part drawn from vdd alone, for a budget that gives the clock driver its own line
  let energy = -supply * q_vdd
  if energy > supply_worst
    let supply_worst = energy
  end
  destroy all
end

if invalid = 0
  let delay_ns = delay_worst * 1e9
  let energy_pj = energy_worst * 1e12
  let energy_vdd_pj = supply_worst * 1e12
  echo "delay_ns = $&delay_ns"
  echo "energy_pj = $&energy_pj"
  echo "energy_vdd_pj = $&energy_vdd_pj"
else
  echo "decision: $&invalid of 2 runs with an evaluate without the right output winning, so no figure"
end
.endc
