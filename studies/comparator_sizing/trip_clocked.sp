trip_clocked: trip point by binary search over +-100 mV in 18 steps, on the evaluate after one clocked period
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
let half = supply / 2
let low = -0.1
let high = 0.1
let step = 0.2 / 262144
let invalid = 0
setplot

* The search of trip.sp, but each step runs a whole period first, so that the judged evaluate (21 ns
* to 31 ns) starts from a reset that followed a decision, as in a conversion, and not from the DC point.
repeat 18
  let middle = (low + high) / 2
  let level = half + middle / 2
  alter vinp dc = level
  let level = half - middle / 2
  alter vinn dc = level
  tran 20p 31n
  meas tran end_p find v(outp) at=30.99n
  meas tran end_n find v(outn) at=30.99n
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

if abs(trip) > 0.1 - step
  echo "trip_clocked: the trip point lies at the end of the search range, so no figure"
else
  if invalid > 0
    echo "trip_clocked: $&invalid evaluates without a valid decision, so no figure"
  else
    let offset_mv = trip * 1e3
    echo "offset_mv = $&offset_mv"
  end
end
.endc
