kick_wave: inp floating on 5 pF through one clocked period and the measured evaluate, for the datasheet's plot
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
setplot

* the stimulus of benches/comparator/kickback.sp; each polarity's waveform goes to its own table
set wr_singlescale
set wr_vecnames
foreach sign -1 1
  if $sign > 0
    set side = high
    set table = kick_wave_high.txt
  else
    set side = low
    set table = kick_wave_low.txt
  end
  let level = mid + $sign * 1e-3
  alter vinn dc = level
  tran 10p 44n
  linearize
  meas tran before find v(inp) at=23.99n
  meas tran first_p find v(outp) at=13.99n
  meas tran first_n find v(outn) at=13.99n
  meas tran end_p find v(outp) at=33.99n
  meas tran end_n find v(outn) at=33.99n

  * a valid decision of either polarity in both evaluates
  let invalid = 0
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

  * a table and a level only after two valid decisions, so that the plot never shows a wave without one
  if invalid = 0
    wrdata $table v(inp) v(clk) v(outp) v(outn)
    echo "before_$side = $&before"
  else
    echo "kick_wave: inn 1 mV $side, $&invalid of 2 evaluates without a valid decision, so no figure and no table"
  end
  destroy all
end
.endc
