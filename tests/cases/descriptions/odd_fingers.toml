[[mosfet]]
name = "nmos_minimum"
kind = "nfet"
w = 0.5
l = 0.15
fingers = 4

[[pair]]
name = "pair_p_minimum"
kind = "pfet"
w = 0.42
l = 0.15
fingers = 3
units = 4
dummies = 2
