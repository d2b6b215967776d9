kick_wave: inp floating on 5 pF through one clocked period and the measured evaluate, for the datasheet's plot
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Vcm cm 0 {vdd/2}
Vhold hold 0 pwl(0 1 21.99n 1 22n 0)
Ssample cm inp hold 0 sample
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e15
Csample inp 0 5p
Vinn inn 0 {vdd/2}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
* the stimulus of benches/comparator/kickback.sp; each polarity's waveform goes to its own table
set wr_singlescale
set wr_vecnames
foreach sign -1 1
  let level = 0.9 + $sign * 1e-3
  alter vinn dc = level
  tran 10p 44n
  linearize
  meas tran before find v(inp) at=23.99n
  if $sign > 0
    wrdata kick_wave_high.txt v(inp) v(clk) v(outp) v(outn)
    echo "before_high = $&before"
  else
    wrdata kick_wave_low.txt v(inp) v(clk) v(outp) v(outn)
    echo "before_low = $&before"
  end
  destroy all
end
.endc
