cgd_op: operating point of M1 through the clocked evaluate of the kickback bench, for the post script
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Vcm cm 0 {vdd/2}
Vhold hold 0 pwl(0 1 21.99n 1 22n 0)
Ssample cm inp hold 0 sample
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e15
Csample inp 0 5p
Vinn inn 0 {vdd/2 - 1m}
Xdut clk inp inn outp outn vdd vss comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
* One finger of M1, which its three neighbours repeat. inp floats 1 mV above inn, as in the
* kickback bench; the measured rising edge starts at 24 ns after one clocked period.
save v(inp) v(xdut.p) v(xdut.t) v(clk)
save @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[cgd] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 34n
linearize
set wr_singlescale
set wr_vecnames
wrdata cgd_op.txt @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[cgd] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[cgdo] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vdsat] v(xdut.p)
echo "cgd_op: wrote cgd_op.txt"
.endc
