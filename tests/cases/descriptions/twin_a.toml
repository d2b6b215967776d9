[[mosfet]]
name = "twin"
kind = "nfet"
w = 0.42
l = 0.15
