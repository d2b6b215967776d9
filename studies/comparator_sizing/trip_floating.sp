trip_floating: trip point by binary search over +-100 mV in 18 steps, each input on its own 5 pF
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
* Each input is set through 1 Gohm, so that it floats on its 5 pF for the 5 ms time constant, as a
* top plate of the ADC's CDAC does once sampled
Vinp sinp 0 {vdd/2}
Vinn sinn 0 {vdd/2}
Rinp sinp inp 1g
Rinn sinn inn 1g
Cinp inp 0 5p
Cinn inn 0 5p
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

* The search of benches/comparator/offset.sp, on a range of 200 mV and with 18 steps, so that the
* trip point is known to 0.4 uV. Each step is one reset of 1 ns and one evaluate phase to 11 ns.
repeat 18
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

if abs(trip) > 0.1 - step
  echo "trip_floating: the trip point lies at the end of the search range, so no figure"
else
  if invalid > 0
    echo "trip_floating: $&invalid evaluates without a valid decision, so no figure"
  else
    let offset_mv = trip * 1e3
    echo "offset_mv = $&offset_mv"
  end
end
.endc
