[[mosfet]]
name = "nmos_minimum"
kind = "nfet"
w = 0.42
l = 0.145
fingers = 4
