[[mosfet]]
name = "nmos_minimum"
kind = "nfet"
w = 0.42
l = 0.15
fingers = 4
kit = "nokit"
