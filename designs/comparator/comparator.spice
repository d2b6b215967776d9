* StrongARM comparator with kickback compensation and output inverters
* Sizes from doc/comparator_sizing.rst (candidate i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim), instance lines as studies/comparator_sizing/candidates.py writes them. One instance per finger;
* AD to PS are those of fingers sharing 0.29 um inner strips, as the library draws them.
.subckt comparator clk inp inn outp outn vdd vss

* TAIL
XM0 t clk vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* INPUT PAIR
XM1_0 p inp t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM1_1 p inp t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM1_2 p inp t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM1_3 p inp t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM2_0 q inn t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM2_1 q inn t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM2_2 q inn t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XM2_3 q inn t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
* row-end dummies of the pair, source on t, which LVS keeps as devices
XMD1_0 vss vss t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.5075 as=0.25375 pd=4.08 ps=2.04
XMD1_1 vss vss t vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.465 ad=0.5075 as=0.25375 pd=4.08 ps=2.04

* LATCH, sources of the NMOS pair on P and Q
XM3_0 x y p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XM3_1 x y p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XM4_0 y x q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XM4_1 y x q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* end dummies of the NMOS latch, sources on p and q (the PMOS latch has its own all on vdd, which LVS drops)
XMD3 vss vss p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMD4 vss vss q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XM5_0 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM5_1 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XM6_0 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM6_1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* RESET
XS1 p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 q clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS, outp high when inp is above inn
XMIN1 outp x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 outp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMIN2 outn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 outn y vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* KICKBACK COMPENSATION
* The channels of MC1 and MC2 vanish as drive rises, which returns charge to the inputs while the
* input pair draws it. drive is the clock through two inverters, so that it rises with the tail node's fall.
XMC1_0 drive inp drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC1_1 drive inp drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC1_2 drive inp drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC1_3 drive inp drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC2_0 drive inn drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC2_1 drive inn drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC2_2 drive inn drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XMC2_3 drive inn drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
* row-end dummies of the compensation pair, source on drive
XMDC_0 vss vss drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.1015 pd=1.98 ps=0.99
XMDC_1 vss vss drive vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.1015 pd=1.98 ps=0.99

* COMPENSATION DRIVE, each inverter drawn as two halves, one on each side of the axis
XMB1N_0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1N_1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P_0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1P_1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2N_0 drive clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2N_1 drive clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P_0 drive clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2P_1 drive clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator
