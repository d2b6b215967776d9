offset: trip point by binary search over +-400 mV, the delay 1 mV beyond it, and the yield window
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
setplot const
* YIELD WINDOW
let window_mv = 20
let window_ns = 10

* SEARCH STATE
let half = supply / 2
let low = -0.4
let high = 0.4
let step = 0.8 / 8192
let invalid = 0
let loser_high = 0
let delay_worst = 0
setplot

* SEARCH
* Each step is one reset of 1 ns and one evaluate phase to 11 ns. outp wins above the trip point.
repeat 13
  let middle = (low + high) / 2
  let level = half + middle / 2
  alter vinp dc = level
  let level = half - middle / 2
  alter vinn dc = level
  tran 20p 11n
  meas tran end_p find v(outp) at=10.99n
  meas tran end_n find v(outn) at=10.99n
  let p_wins = end_p gt 0.9 * supply and end_n lt 0.1 * supply
  let n_wins = end_n gt 0.9 * supply and end_p lt 0.1 * supply
  if p_wins = 1
    let high = middle
  end
  if n_wins = 1
    let low = middle
  end
  if p_wins = 0 & n_wins = 0
    let invalid = invalid + 1
  end
  destroy all
end
let trip = (low + high) / 2

* DELAY
* 1 mV beyond the trip point, each output winning once
foreach sign 1 -1
  if $sign > 0
    set win = outp
    set lose = outn
  else
    set win = outn
    set lose = outp
  end
  let level = half + (trip + $sign * 1e-3) / 2
  alter vinp dc = level
  let level = half - (trip + $sign * 1e-3) / 2
  alter vinn dc = level
  tran 20p 11n
  meas tran win_end find v($win) at=10.99n
  meas tran lose_end find v($lose) at=10.99n
  meas tran lose_peak max v($lose) from=1n to=11n
  * A loser that crosses vdd/2 fails the yield window, as a late decision would. Only an
  * evaluate without a valid end state voids the sample.
  if win_end > 0.9 * supply & lose_end < 0.1 * supply
    if lose_peak < half
      meas tran t_clk when v(clk)=$&half rise=1
      meas tran t_win when v($win)=$&half rise=1
      let delay = t_win - t_clk
      if delay > delay_worst
        let delay_worst = delay
      end
    else
      let loser_high = loser_high + 1
    end
  else
    let invalid = invalid + 1
  end
  destroy all
end

let offset_mv = trip * 1e3
let overdrive_delay_ns = delay_worst * 1e9
let in_window = abs(offset_mv) le window_mv and overdrive_delay_ns le window_ns and loser_high eq 0
if abs(trip) > 0.4 - step
  echo "offset: the trip point lies at the end of the search range, so no figure"
else
  if invalid > 0
    echo "offset: $&invalid evaluates without a valid decision, so no figure"
  else
    echo "offset_mv = $&offset_mv"
    if loser_high = 0
      echo "overdrive_delay_ns = $&overdrive_delay_ns"
    else
      echo "offset: the losing output crossed vdd/2 in $&loser_high of 2 overdrive runs, so no delay"
    end
    echo "in_window = $&in_window"
  end
end
.endc
