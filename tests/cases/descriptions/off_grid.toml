[[mosfet]]
name = "nmos_minimum"
kind = "nfet"
w = 0.4225
l = 0.15
fingers = 4
