v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@clk @@inp @@inn @@outp @@outn @@vdd @@vss comparator"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 42.5 -97.5 37.5 {name=clk dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in sim_pinnumber=2}
B 5 -102.5 2.5 -97.5 -2.5 {name=inn dir=in sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out sim_pinnumber=5}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout sim_pinnumber=7}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 40 -95 0 0 0.2 0.2 {}
T {inp} -75 -47 0 0 0.2 0.2 {}
T {inn} -75 -7 0 0 0.2 0.2 {}
T {clk} -75 33 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 13 0 1 0.2 0.2 {}
T {vdd} 5 -67 0 0 0.2 0.2 {}
T {vss} 5 53 0 0 0.2 0.2 {}
