wiring: net voltages and the current of each group's own supply, two clocked periods at +1 mV and -1 mV
.csparam supply = {vdd}
.csparam stop = {first_edge + 2 * period}

* SUPPLIES, one a group
Vdd vdd 0 {vdd}
Vss vss 0 0
Vreset vdd_reset 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vclkb vdd_clkb 0 {vdd}
Voutput vdd_output 0 {vdd}
Vlatch vdd_latch 0 {vdd}

* CLOCK
* Two copies of the decision bench's clock, one on the gates and one on the wiring capacitors of clk.
* Ideal sources in parallel leave every node voltage as it is and split the clock's current.
Vclk clk 0 pulse(0 {vdd} {first_edge} 100p 100p {period / 2 - 100p} {period})
Vclkwire clk_wire 0 pulse(0 {vdd} {first_edge} 100p 100p {period / 2 - 100p} {period})

* INPUTS AND DEVICE
Vinp inp 0 {vdd / 2}
Vinn inn 0 {vdd / 2}
Vmc drive drive_mc 0
Xdut clk inp inn outp outn vdd vss clk_wire vdd_reset vdd_drive vdd_clkb vdd_output vdd_latch drive drive_mc
+ comparator_split
Cloadp outp 0 10f
Cloadn outn 0 10f

* COMPENSATION ALONE
* A copy of MC1 and MC2 on the same inputs, its drive a 1 ns ramp from 0 to vdd inside the measured half,
* gives their charge without the rest of the block to check the share split off drive.
Vmcalone mc_alone 0 pwl(0 0 {first_edge + period + 1e-9} 0 {first_edge + period + 2e-9} {vdd})
Xmcalone mc_alone inp inn vss compensation_alone

.control
set wr_singlescale
set wr_vecnames
setplot const
let half = supply / 2
setplot

foreach sign 1 -1
  if $sign > 0
    set file = wiring_up.txt
  else
    set file = wiring_down.txt
  end
  let level = half + $sign * 0.5e-3
  alter vinp dc = level
  let level = half - $sign * 0.5e-3
  alter vinn dc = level
  tran 10p $&stop
  wrdata $file v(clk) v(drive) v(xdut.x) v(xdut.y) v(xdut.p) v(xdut.q) v(xdut.clkb) v(xdut.t) v(inp) v(inn) v(outp) v(outn) i(vdd) i(vreset) i(vdrive) i(vclkb) i(voutput) i(vlatch) i(vclk) i(vclkwire) i(vmc) i(vmcalone)
  destroy all
end
.endc
