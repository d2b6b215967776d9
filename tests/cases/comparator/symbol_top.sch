v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {SYMBOL} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vin_p}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=vin_n}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 100 -20 0 1 {name=l4 lab=op}
C {lab_pin.sym} 100 20 0 1 {name=l5 lab=on}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l7 lab=GND}
